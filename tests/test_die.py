# ------------------------------------------------------------------
# test_die.py  Tests of the die-alone stability figures
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from pipadrive import measure, post
from pipadrive.measure import MeasurementError
from test_rawfile import write_raw
from test_supply import figures


# ------------------------------------------------------------------
# Edwards-Sinsky mu
# ------------------------------------------------------------------

def test_mu_of_matched_6_db_pad_is_the_inverse_of_its_loop_gain():
    loss = 10 ** (-6.0 / 20)
    mu = measure.edwards_mu(0.0, loss, loss, 0.0)
    assert mu == pytest.approx(1.0 / loss ** 2, rel=1e-12)


def test_mu_of_unequal_two_port_differs_between_port_orders():
    s11, s12, s21, s22 = 0.5, 0.1, 2.0, 0.25j
    assert measure.edwards_mu(s11, s12, s21, s22) == pytest.approx(0.75 / 0.4125, rel=1e-12)
    # port 2 taken as port 1 gives the source-side figure
    swapped = measure.edwards_mu(s22, s21, s12, s11)
    assert swapped == pytest.approx(0.9375 / (math.hypot(0.46875, 0.05) + 0.2), rel=1e-12)


def test_mu_agrees_with_k_on_which_side_of_one_a_two_port_lies():
    stable = (0.5, 0.1, 2.0, 0.25j)
    unstable = (0.9, 0.1, 3.0, 0.9)
    for s, above in ((stable, True), (unstable, False)):
        k, delta = measure.rollett(*s)
        assert (measure.edwards_mu(*s) > 1) == above
        assert (k > 1 and delta < 1) == above


def test_mu_refuses_non_finite():
    with pytest.raises(MeasurementError):
        measure.edwards_mu(0.5, 0.1, np.inf, 0.1)


# ------------------------------------------------------------------
# Band and worst point
# ------------------------------------------------------------------

def test_band_marks_the_points_inside():
    frequency = np.array([10e6, 50e6, 100e6, 1e9, 6e9])
    assert list(measure.band(frequency, 100e6, 6e9)) == [False, False, True, True, True]
    assert list(measure.band(frequency, 10e6, 100e6)) == [True, True, True, False, False]


@pytest.mark.parametrize("frequency", [
    [20e6, 100e6, 6e9], [10e6, 100e6, 5e9], [10e6, 10e6, 6e9], [10e6, np.nan, 6e9]])
def test_band_refuses_sweep_that_misses_it_or_is_garbled(frequency):
    with pytest.raises(MeasurementError):
        measure.band(np.array(frequency), 10e6, 6e9)


@pytest.mark.parametrize("values, kind, expected", [
    ([3.0, 1.0, 2.0], "min", (1.0, 20.0)),
    ([2.0, 3.0, 1.0], "min", (1.0, 30.0)),
    ([3.0, 1.0, 2.0], "max", (3.0, 10.0)),
    ([1.0, 2.0, 3.0], "max", (3.0, 30.0)),
])
def test_worst_at_gives_the_point_of_the_extreme(values, kind, expected):
    assert measure.worst_at([10.0, 20.0, 30.0], values, kind) == expected


@pytest.mark.parametrize("axis, values", [
    ([10.0, 20.0], [1.0, 2.0, 3.0]), ([10.0, 20.0, 30.0], [1.0, np.nan, 3.0]), ([], [])])
def test_worst_at_refuses_unequal_or_garbled_input(axis, values):
    with pytest.raises(MeasurementError):
        measure.worst_at(axis, values, "min")


# ------------------------------------------------------------------
# Whole bench from written raw files
# ------------------------------------------------------------------
# With S11 = S22 = 0 the loop gain x = |S12 S21| sets K = (1 + x^2) / (2 x),
# |delta| = x and mu = 1 / x, so each bump of x is a dip of K of known depth.

GAIN = 4.0


def bumps(frequency, peaks):
    x = np.full(frequency.shape, 0.2)
    for f_peak, height in peaks:
        x += (height - 0.2) * np.exp(-np.log(frequency / f_peak) ** 2 / 0.02)
    return x


def sweep(frequency, x, names):
    s21 = np.full(frequency.shape, GAIN, dtype=complex)
    s12 = (x / GAIN).astype(complex)
    zero = np.zeros(frequency.shape, dtype=complex)
    values = dict(zip(("s_1_1", "s_1_2", "s_2_1", "s_2_2"), (zero, s12, s21, zero)))
    return ("AC Analysis",
            [("frequency", "frequency", frequency.astype(complex))]
            + [(names.format(key), "voltage", values[key]) for key in values])


def write_bench(folder, peaks, start=10e6, band=(850e6, 950e6), names="{}"):
    frequency = np.logspace(np.log10(start), np.log10(6e9), 601)
    write_raw(folder / "die_wide.raw", [sweep(frequency, bumps(frequency, peaks), names)],
              binary=True)
    narrow = np.linspace(*band, 11)
    write_raw(folder / "die_band.raw", [sweep(narrow, np.full(narrow.shape, 0.2), names)],
              binary=True)


def k_of(x):
    return (1 + x ** 2) / (2 * x)


@pytest.mark.parametrize("names", ["{}", "v({})"])
def test_bench_figures_from_known_two_port(tmp_path, capsys, names):
    # the dip below 100 MHz is the deeper one and must stay out of k_min
    write_bench(tmp_path, [(30e6, 0.9), (631e6, 0.8)], names=names)
    post.die(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["k_min"] == pytest.approx(k_of(0.8), abs=2e-4)
    assert printed["k_min_mhz"] == pytest.approx(631, rel=0.02)
    assert printed["delta_max"] == pytest.approx(0.8, abs=1e-3)
    assert printed["s21_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-6)
    assert printed["k_low"] == pytest.approx(k_of(0.9), abs=2e-4)
    assert printed["mu_low"] == pytest.approx(1 / 0.9, abs=2e-3)


@pytest.mark.parametrize("peaks, at_mhz", [
    ([(400e6, 0.8), (2e9, 0.7)], 400), ([(400e6, 0.7), (2e9, 0.8)], 2000)])
def test_bench_picks_the_deeper_of_two_dips_in_either_order(tmp_path, capsys, peaks, at_mhz):
    write_bench(tmp_path, peaks)
    post.die(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["k_min"] == pytest.approx(k_of(0.8), abs=2e-4)
    assert printed["k_min_mhz"] == pytest.approx(at_mhz, rel=0.02)


def test_bench_refuses_missing_band_file(tmp_path):
    write_bench(tmp_path, [(631e6, 0.8)])
    (tmp_path / "die_band.raw").unlink()
    with pytest.raises(MeasurementError):
        post.die(tmp_path)


def test_bench_refuses_sweep_that_starts_above_10_mhz(tmp_path):
    write_bench(tmp_path, [(631e6, 0.8)], start=20e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        post.die(tmp_path)


def test_bench_refuses_band_sweep_without_900_mhz(tmp_path):
    write_bench(tmp_path, [(631e6, 0.8)], band=(700e6, 850e6))
    with pytest.raises(MeasurementError, match="900 MHz"):
        post.die(tmp_path)


def test_bench_refuses_truncated_file(tmp_path):
    write_bench(tmp_path, [(631e6, 0.8)])
    path = tmp_path / "die_wide.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasurementError):
        post.die(tmp_path)
