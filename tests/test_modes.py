# ------------------------------------------------------------------
# test_modes.py  Tests of the reference current a run is set to
# ------------------------------------------------------------------

import pytest

from pipadrive import post
from pipadrive.measure import MeasurementError


def test_default_is_the_decks_50_ua(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert post.reference_current() == pytest.approx(50e-6, rel=1e-9)


@pytest.mark.parametrize("text, expected", [("2.5e-05", 25e-6), ("3.5e-5", 35e-6),
                                            ("5e-05", 50e-6)])
def test_a_rows_value_is_read(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_IREF", text)
    assert post.reference_current() == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text", ["", "25u", "abc", "nan", "25", "2.5e-9"])
def test_a_garbled_or_unscaled_value_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_IREF", text)
    with pytest.raises(MeasurementError):
        post.reference_current()
