# ------------------------------------------------------------------
# test_supply.py  Tests of the supply rejection figures
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from pipadrive import measure, post
from pipadrive.measure import MeasurementError
from test_rawfile import write_raw

F0 = 900e6
PERIOD = 1.0 / F0


# ------------------------------------------------------------------
# Peak of a response
# ------------------------------------------------------------------

def resonance(frequency, f0=30e6, q=4.0, gain=1.0):
    x = frequency / f0
    return gain / (1.0 - x ** 2 + 1j * x / q)


def test_peak_of_second_order_response_has_known_height_and_frequency():
    frequency = np.logspace(5, 9, 4001)
    q = 4.0
    expected_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))
    expected_f = 30e6 * math.sqrt(1 - 1 / (2 * q ** 2))

    for gain, offset in ((1.0, 0.0), (0.5, -6.0206)):
        peak_db, f_peak = measure.peak_response(frequency, resonance(frequency, gain=gain),
                                                100e3, 1e9)
        assert peak_db == pytest.approx(expected_db + offset, abs=0.01)
        assert f_peak == pytest.approx(expected_f, rel=0.005)


def test_peak_outside_the_band_is_ignored():
    frequency = np.logspace(5, 10, 5001)
    response = resonance(frequency, f0=3e9, q=10.0) + 0.1
    peak_db, f_peak = measure.peak_response(frequency, response, 100e3, 1e9)
    assert peak_db < 3.0
    assert f_peak == pytest.approx(1e9, rel=1e-3)


def test_peak_refuses_band_outside_sweep():
    frequency = np.logspace(6, 9, 301)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.peak_response(frequency, resonance(frequency), 100e3, 1e9)


@pytest.mark.parametrize("bad", [np.nan, 0.0])
def test_peak_refuses_non_finite_or_zero_response(bad):
    frequency = np.logspace(5, 9, 401)
    response = resonance(frequency)
    response[200] = bad
    with pytest.raises(MeasurementError):
        measure.peak_response(frequency, response, 100e3, 1e9)


# ------------------------------------------------------------------
# Excursion and dip after a step
# ------------------------------------------------------------------

T_STEP = 100e-9
T_STOP = 400e-9


def step_with_bump(times, before, after, bump, t_bump=150e-9, width=10e-9):
    level = np.where(times > T_STEP, after, before)
    return level + bump * np.exp(-((times - t_bump) / width) ** 2)


@pytest.mark.parametrize("before, after, bump, expected", [
    (1.00, 1.02, 0.05, 0.05),
    (1.02, 1.00, 0.05, 0.03),
    (1.00, 1.02, -0.05, -0.03),
    (1.02, 1.00, -0.05, -0.05),
])
def test_excursion_is_signed_and_counted_from_the_settled_span(before, after, bump, expected):
    times = np.linspace(0, T_STOP, 4001)
    values = step_with_bump(times, before, after, bump)
    result = measure.excursion(times, values, T_STEP, T_STOP, before, after)
    assert result == pytest.approx(expected, abs=1e-6)


def test_excursion_is_zero_inside_the_span_and_ignores_earlier_samples():
    times = np.linspace(0, T_STOP, 4001)
    values = np.where(times > T_STEP, 1.0 + 0.01 * (times > 200e-9), 5.0)
    assert measure.excursion(times, values, T_STEP, T_STOP, 1.0, 1.01) == 0.0


def test_excursion_refuses_no_sample_or_non_finite():
    times = np.linspace(0, T_STOP, 401)
    with pytest.raises(MeasurementError, match="no sample"):
        measure.excursion(times, np.ones(401), T_STOP, 500e-9, 1.0, 1.0)
    values = np.ones(401)
    values[300] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.excursion(times, values, T_STEP, T_STOP, 1.0, 1.0)


@pytest.mark.parametrize("before, after, sag", [(1.0, 1.2, -0.7), (1.2, 1.0, -0.5)])
def test_dip_to_half_the_lower_amplitude_is_6_db(before, after, sag):
    times = np.linspace(0, T_STOP, 4001)
    amps = step_with_bump(times, before, after, sag, t_bump=300e-9)
    dip = measure.envelope_dip_db(times, amps, T_STEP, T_STOP, before, after)
    assert dip == pytest.approx(20 * math.log10(1.0 / 0.5), abs=1e-3)


def test_rise_alone_is_no_dip():
    times = np.linspace(0, T_STOP, 4001)
    amps = step_with_bump(times, 1.0, 1.2, 0.3)
    assert measure.envelope_dip_db(times, amps, T_STEP, T_STOP, 1.0, 1.2) == 0.0


@pytest.mark.parametrize("before, after", [(0.0, 1.0), (1.0, np.nan)])
def test_dip_refuses_zero_or_non_finite_reference(before, after):
    times = np.linspace(0, T_STOP, 401)
    with pytest.raises(MeasurementError):
        measure.envelope_dip_db(times, np.ones(401), T_STEP, T_STOP, before, after)


# ------------------------------------------------------------------
# Whole bench from written raw files
# ------------------------------------------------------------------

def bench_transient(down=False, bump=0.2, sag=0.5, step=0.6, t_end=800e-9):
    """Rail steps at both marks, VBIAS with a bump and output with a sag after the first."""
    time = np.arange(0.0, t_end, PERIOD / 40)
    time = np.append(time, t_end)
    first, second = post.SUPPLY_STEPS
    rail_out = 3.0 + step if not down else 3.6 - step
    rail = np.where(time > first + 2e-9, rail_out, 3.6 if down else 3.0)
    rail = np.where(time > second + 2e-9, 3.6 if down else 3.0, rail)
    tail = np.exp(-((time - first - 80e-9) / 20e-9) ** 2)
    vbias = 1.15 + bump * tail + 0.01 * np.cos(2 * np.pi * F0 * time)
    envelope = 1.6 * (1.0 - (1.0 - sag) * tail)
    output = envelope * np.cos(2 * np.pi * F0 * time)
    return ("Transient Analysis",
            [("time", "time", time),
             ("v(vdd)", "voltage", rail),
             ("v(p2)", "voltage", output),
             ("v(xdut.vbias)", "voltage", vbias)])


def bench_ac():
    frequency = np.logspace(5, 9, 81)
    return ("AC Analysis",
            [("frequency", "frequency", frequency.astype(complex)),
             ("v(xdut.vbias)", "voltage", resonance(frequency, f0=30e6, q=2.0, gain=0.5))])


def write_bench(folder, **transient):
    write_raw(folder / "supply_ac.raw", [bench_ac()], binary=True)
    for _, name in post.SUPPLY_EDGES:
        write_raw(folder / name, [bench_transient(**transient)], binary=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.strip().splitlines())}


@pytest.mark.parametrize("down", [False, True])
def test_bench_figures_from_known_waveforms(tmp_path, capsys, down):
    write_bench(tmp_path, down=down)
    post.supply(tmp_path)
    printed = figures(capsys.readouterr().out)

    frequency = np.logspace(5, 9, 81)
    response = np.abs(resonance(frequency, f0=30e6, q=2.0, gain=0.5))
    assert printed["vbias_gain_db"] == pytest.approx(20 * math.log10(response.max()), abs=1e-4)
    assert printed["vbias_gain_mhz"] == pytest.approx(frequency[response.argmax()] / 1e6, rel=1e-4)
    for label, _ in post.SUPPLY_EDGES:
        assert printed[f"vbias_{label}_mv"] == pytest.approx(200.0, abs=2.0)
        assert printed[f"dip_{label}_db"] == pytest.approx(20 * math.log10(2.0), abs=0.02)


def test_bench_refuses_missing_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / post.SUPPLY_EDGES[1][1]).unlink()
    with pytest.raises(MeasurementError):
        post.supply(tmp_path)


def test_bench_refuses_supply_that_did_not_step(tmp_path):
    write_bench(tmp_path, step=0.0)
    with pytest.raises(MeasurementError, match="supply moved"):
        post.supply(tmp_path)


def test_bench_refuses_run_cut_before_settling(tmp_path):
    write_bench(tmp_path, t_end=470e-9)
    with pytest.raises(MeasurementError):
        post.supply(tmp_path)


def test_bench_refuses_truncated_file(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / post.SUPPLY_EDGES[0][1]
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasurementError):
        post.supply(tmp_path)
