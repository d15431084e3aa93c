# ------------------------------------------------------------------
# test_sweep.py  Tests of the level sweep figures
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from pipadrive import post
from pipadrive.measure import MeasurementError
from test_rawfile import write_raw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sweep as script  # noqa: E402

CASES = Path(__file__).parent / "cases"
F0 = 900e6
VDD = 3.3


# ------------------------------------------------------------------
# One level from its raw file
# ------------------------------------------------------------------
# A matched source gives half its open-circuit swing at the port, so the
# power into the port is the available power.

def write_level(path, p_avail=3.0, gain_db=12.0, phase_deg=-170.0, growth=0.0):
    time = np.linspace(0, 150e-9, 6001)
    angle = 2 * np.pi * F0 * time
    swing = math.sqrt(0.4 * 10 ** (p_avail / 10))
    output = swing / 2 * 10 ** (gain_db / 20) * (1 + growth * time / 150e-9)
    columns = [
        ("time", "time", time),
        ("v(src)", "voltage", swing * np.cos(angle)),
        ("v(p1)", "voltage", swing / 2 * np.cos(angle)),
        ("v(p2)", "voltage", output * np.cos(angle + np.radians(phase_deg))),
        ("v(drain)", "voltage", VDD + 2.0 * np.cos(angle + 0.3)),
        ("v(xdut.gate)", "voltage", 1.0 + 0.1 * np.cos(angle)),
        ("i(vsup)", "current", np.full(time.shape, -0.002)),
        ("i(vchoke)", "current", -0.050 + 0.010 * np.cos(angle)),
    ]
    write_raw(path, [("Transient Analysis", columns)], binary=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.strip().splitlines())}


def test_level_figures_from_known_waveforms(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_level(tmp_path / "sweep.raw")
    post.sweep(tmp_path)
    printed = figures(capsys.readouterr().out)

    p_in = 1e-3 * 10 ** 0.3
    p_out = 1e-3 * 10 ** 1.5
    assert printed["p_avail_dbm"] == pytest.approx(3.0, abs=1e-4)
    assert printed["pout_dbm"] == pytest.approx(15.0, abs=1e-4)
    assert printed["gain_db"] == pytest.approx(12.0, abs=1e-4)
    assert printed["phase_deg"] == pytest.approx(-170.0, abs=1e-3)
    assert printed["idd_ma"] == pytest.approx(52.0, abs=1e-3)
    assert printed["pae_pct"] == pytest.approx(100 * (p_out - p_in) / (VDD * 0.052), rel=1e-4)
    assert printed["peak_drain_v"] == pytest.approx(VDD + 2.0, abs=1e-3)


def test_drive_levels_give_the_figures_of_each_file(tmp_path):
    for index, (level, gain) in enumerate([(-20.0, 13.0), (1.0, 12.8), (5.0, 12.0)]):
        write_level(tmp_path / f"drive_{index}.raw", p_avail=level, gain_db=gain)
    available, gain, pae, peak, gate_drain = post.drive_levels(tmp_path, VDD)
    assert available == pytest.approx([-20.0, 1.0, 5.0], abs=1e-4)
    assert gain == pytest.approx([13.0, 12.8, 12.0], abs=1e-4)
    assert len(pae) == 3 and pae[0] < pae[1] < pae[2]
    assert peak == pytest.approx([VDD + 2.0] * 3, abs=1e-3)
    assert max(gate_drain) == pytest.approx(VDD - 1.0 + abs(2.0 * np.exp(0.3j) - 0.1), abs=1e-3)


def test_level_refuses_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasurementError):
        post.sweep(tmp_path)


def test_level_refuses_output_still_growing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_level(tmp_path / "sweep.raw", growth=0.5)
    with pytest.raises(MeasurementError, match="still moving"):
        post.sweep(tmp_path)


# ------------------------------------------------------------------
# Printed lines and levels of the sweep script
# ------------------------------------------------------------------

def test_printed_lines_are_read_by_corner_and_level():
    text = (CASES / "sweep_output.txt").read_text()
    found = script.read_lines(text, "sweep")
    assert set(found) == {("tt", -20.0), ("tt", 5.5), ("ss_hot", 2.75)}
    assert found[("tt", 5.5)]["gain_db"] == pytest.approx(12.257)
    assert found[("tt", -20.0)]["phase_deg"] == pytest.approx(-174.84)
    assert script.read_lines(text, "drive")[("tt", None)]["p1db_out_dbm"] == 17.58


def test_garbled_figure_fails():
    with pytest.raises(script.SweepError, match="unparsed"):
        script.read_lines("sweep tt p_avail=1.0: gain_db=12.x, pae_pct=3", "sweep")


def test_fine_levels_lie_within_3_db_off_the_whole_steps():
    levels = script.fine_levels(5.37, script.COARSE)
    assert levels[0] == 2.25 and levels[-1] == 8.25
    assert len(levels) == 25 - 6
    assert not any(level == int(level) for level in levels)


def test_amplitude_to_phase_wraps_through_180_degrees():
    results = {("tt", level): {"p_avail_dbm": level, "pout_dbm": level + gain,
                               "gain_db": gain, "phase_deg": phase, "pae_pct": 1.0,
                               "idd_ma": 50.0, "peak_drain_v": 3.3}
               for level, gain, phase in [(-20.0, 13.0, 179.0), (0.0, 12.9, -179.0),
                                          (5.0, 11.5, -175.0)]}
    table = script.curve(results, "tt")
    assert table["ampm_deg"] == pytest.approx([0.0, 2.0, 6.0])
    assert table["p1db"]["input"] == pytest.approx(0.0 + 5.0 * 0.9 / 1.4)
