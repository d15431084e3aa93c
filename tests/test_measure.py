# ------------------------------------------------------------------
# test_measure.py  Tests of the waveform measurements
# ------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pipadrive import measure
from pipadrive.measure import MeasurementError
from pipadrive.rawfile import plot_named, read_raw, vector

CASES = Path(__file__).parent / "cases"
F0 = 900e6
PERIOD = 1.0 / F0


def uneven_time(t_stop, points_per_period=40, seed=1):
    """Time axis from 0 to t_stop with steps spread over 0.5 to 1.5 of nominal."""
    rng = np.random.default_rng(seed)
    nominal = PERIOD / points_per_period
    steps = nominal * rng.uniform(0.5, 1.5, int(2 * t_stop / nominal))
    t = np.cumsum(np.concatenate(([0.0], steps)))
    return np.concatenate((t[t < t_stop], [t_stop]))


def carrier(t):
    return np.cos(2 * np.pi * F0 * t)


# ------------------------------------------------------------------
# Phasors and power
# ------------------------------------------------------------------

def test_phasors_give_dc_amplitude_and_phase_on_uneven_grid():
    t = uneven_time(100e-9)
    x = (0.3 + 1.2 * np.cos(2 * np.pi * F0 * t + 0.7)
         + 0.15 * np.cos(4 * np.pi * F0 * t - 1.1))

    h = measure.phasors(t, x, F0, 100e-9)

    assert h.shape == (6,)
    assert h[0].real == pytest.approx(0.3, abs=1e-5)
    assert abs(h[1]) == pytest.approx(1.2, rel=1e-4)
    assert np.angle(h[1]) == pytest.approx(0.7, abs=1e-4)
    assert abs(h[2]) == pytest.approx(0.15, rel=1e-3)
    assert np.angle(h[2]) == pytest.approx(-1.1, abs=1e-3)
    assert np.all(np.abs(h[3:]) < 1e-4)


def test_phasors_use_only_the_last_window():
    t = uneven_time(100e-9)
    x = np.where(t < 70e-9, 5.0, 1.0) * carrier(t)
    assert abs(measure.phasors(t, x, F0, 100e-9)[1]) == pytest.approx(1.0, rel=1e-4)


def test_phasors_refuse_window_under_two_periods():
    t = uneven_time(100e-9)
    with pytest.raises(MeasurementError, match="2 are needed"):
        measure.phasors(t, carrier(t), F0, 100e-9, window=1.9 * PERIOD)


def test_phasors_refuse_window_outside_data():
    t = uneven_time(100e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.phasors(t, carrier(t), F0, 110e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.phasors(t, carrier(t), F0, 15e-9)


def test_phasors_refuse_non_finite_sample():
    t = uneven_time(100e-9)
    x = carrier(t)
    x[-10] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.phasors(t, x, F0, 100e-9)


def test_uniform_reproduces_cubic_on_uneven_grid():
    def polynomial(u):
        return 2.0 - 3e8 * u + 4e16 * u ** 2 - 5e24 * u ** 3

    t = uneven_time(10e-9)
    grid, values = measure.uniform(t, polynomial(t), 2e-9, 8e-9, 16, F0)
    assert grid[0] == 2e-9
    assert grid[1] - grid[0] == pytest.approx(PERIOD / 16)
    assert grid[-1] < 8e-9
    np.testing.assert_allclose(values, polynomial(grid), rtol=1e-9)


def test_uniform_refuses_span_outside_data():
    t = uneven_time(10e-9)
    with pytest.raises(MeasurementError):
        measure.uniform(t, carrier(t), -1e-9, 5e-9, 32, F0)
    with pytest.raises(MeasurementError):
        measure.uniform(t, carrier(t), 5e-9, 11e-9, 32, F0)


def test_dbm_of_one_volt_peak_in_50_ohm_is_10_dbm():
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert measure.dbm(-1j) == pytest.approx(10.0, abs=1e-12)
    assert measure.dbm(1.0, r=100.0) == pytest.approx(10.0 - 10 * math.log10(2))


@pytest.mark.parametrize("bad", [0.0, np.nan, np.inf, None])
def test_dbm_refuses_zero_or_non_finite(bad):
    with pytest.raises(MeasurementError):
        measure.dbm(bad)


def test_pae_counts_drive_power_against_dc():
    assert measure.pae_pct(0.1, 0.01, 0.3) == pytest.approx(30.0)
    with pytest.raises(MeasurementError):
        measure.pae_pct(0.1, 0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.pae_pct(np.nan, 0.01, 0.3)


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

T_STEP = 100e-9
T_END = 400e-9


def gate_after_step(t, tau, size=0.05):
    tail = np.where(t > T_STEP, size * np.exp(-(t - T_STEP) / tau), 0.0)
    return 1.0 + 0.02 * carrier(t) + tail


@pytest.mark.parametrize("tau", [8e-9, 20e-9])
def test_period_mean_settles_at_tau_ln_50(tau):
    t = uneven_time(T_END)
    x = gate_after_step(t, tau)
    final = measure.final_value(t, x, T_END, band=1e-4)
    times, means = measure.period_means(t, x, F0, T_STEP, T_END)

    settle = measure.settle_time(times, means, T_STEP, final, 1e-3)

    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(50.0), rel=0.02)


@pytest.mark.parametrize("tau", [8e-9, 20e-9])
def test_envelope_settles_within_0p1_db_from_below_and_above(tau):
    t = uneven_time(T_END)
    ramp = np.exp(-(t - T_STEP) / tau)
    for sign in (-1.0, 1.0):
        envelope = np.where(t > T_STEP, 0.8 * (1.0 + sign * 0.3 * ramp), 0.1)
        x = envelope * carrier(t)
        final = abs(measure.phasors(t, x, F0, T_END)[1])
        times, amps = measure.period_amplitudes(t, x, F0, T_STEP, T_END)

        settle = measure.amplitude_settle_time(times, amps, T_STEP, final)

        edge = 10 ** (sign * 0.1 / 20) - 1.0
        expected = tau * math.log(0.3 / abs(edge))
        assert final == pytest.approx(0.8, rel=1e-4)
        assert settle == pytest.approx(expected, rel=0.03)


def test_output_falls_below_1_percent_at_tau_ln_100():
    tau = 8e-9
    t = uneven_time(T_END)
    envelope = np.where(t > T_STEP, 0.8 * np.exp(-(t - T_STEP) / tau), 0.8)
    times, amps = measure.period_amplitudes(t, envelope * carrier(t), F0,
                                            T_STEP, T_END)
    rise = measure.rise_above_time(times, amps, T_STEP, 0.01 * 0.8)
    assert rise == pytest.approx(tau * math.log(100.0), rel=0.03)


def test_startup_within_0p5_db_at_known_time():
    tau = 8e-9
    t = uneven_time(T_END)
    envelope = np.where(t > T_STEP, 0.8 * (1 - np.exp(-(t - T_STEP) / tau)), 0.0)
    times, amps = measure.period_amplitudes(t, envelope * carrier(t), F0,
                                            50e-9, T_END)
    startup = measure.startup_time(times, amps, T_STEP, 0.8)
    expected = tau * math.log(1.0 / (1.0 - 10 ** (-0.5 / 20)))
    assert startup == pytest.approx(expected, rel=0.03)


def test_settle_time_is_zero_when_never_outside():
    times = np.linspace(0, 100e-9, 101)
    assert measure.settle_time(times, np.full(101, 1.0005), 10e-9, 1.0, 1e-3) == 0.0
    assert measure.rise_above_time(times, np.full(101, 1e-3), 10e-9, 1e-2) == 0.0


def test_samples_before_the_step_are_ignored():
    times = np.linspace(0, 100e-9, 101)
    values = np.where(times < 40e-9, 5.0, 1.0)
    assert measure.settle_time(times, values, 40e-9, 1.0, 1e-3) == 0.0


@pytest.mark.parametrize("final", [0.0, np.nan, np.inf])
def test_zero_or_non_finite_final_amplitude_raises(final):
    times = np.linspace(0, 100e-9, 101)
    amps = np.zeros(101)
    with pytest.raises(MeasurementError):
        measure.amplitude_settle_time(times, amps, 10e-9, final)
    with pytest.raises(MeasurementError):
        measure.startup_time(times, amps, 10e-9, final)


@pytest.mark.parametrize("level", [0.0, -1e-3, np.nan])
def test_rise_above_refuses_bad_level(level):
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        measure.rise_above_time(times, np.zeros(101), 10e-9, level)


def test_final_value_refuses_window_too_short():
    t = uneven_time(30e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.final_value(t, 1.0 + 0 * t, 30e-9, band=1e-3)


def test_final_value_refuses_tail_not_settled():
    t = uneven_time(T_END)
    with pytest.raises(MeasurementError, match="not settled"):
        measure.final_value(t, gate_after_step(t, 200e-9), T_END, band=1e-3)


def test_final_value_refuses_non_finite():
    t = uneven_time(T_END)
    x = gate_after_step(t, 8e-9)
    x[-3] = np.inf
    with pytest.raises(MeasurementError, match="finite"):
        measure.final_value(t, x, T_END, band=1e-3)


def test_settle_time_refuses_value_still_outside_at_end():
    t = uneven_time(T_END)
    times, means = measure.period_means(t, gate_after_step(t, 200e-9), F0,
                                        T_STEP, T_END)
    with pytest.raises(MeasurementError, match="still outside"):
        measure.settle_time(times, means, T_STEP, 1.0, 1e-3)
    with pytest.raises(MeasurementError, match="still outside"):
        measure.rise_above_time(times, means, T_STEP, 0.5)


def test_settle_time_refuses_no_sample_after_step():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="no sample"):
        measure.settle_time(times, np.ones(101), 100e-9, 1.0, 1e-3)


def test_period_records_sit_at_period_centres():
    t = uneven_time(20e-9)
    x = 0.5 + 0.2 * np.cos(2 * np.pi * F0 * t + 1.0)
    times, means = measure.period_means(t, x, F0, 2e-9, 20e-9)
    _, amps = measure.period_amplitudes(t, x, F0, 2e-9, 20e-9)
    assert len(times) == math.floor(18e-9 * F0)
    assert times[0] == pytest.approx(2e-9 + PERIOD / 2)
    np.testing.assert_allclose(means, 0.5, atol=1e-6)
    np.testing.assert_allclose(amps, 0.2, rtol=1e-4)


def test_period_records_refuse_span_under_one_period():
    t = uneven_time(20e-9)
    with pytest.raises(MeasurementError):
        measure.period_means(t, carrier(t), F0, 10e-9, 10e-9 + 0.9 * PERIOD)


# ------------------------------------------------------------------
# Reflection, stability and worst values
# ------------------------------------------------------------------

def ports_plot(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the AC test cannot run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    raw = tmp_path / "ports.raw"
    result = subprocess.run(
        [ngspice, "-b", "-r", str(raw), str(CASES / "ports.cir")],
        cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return plot_named(read_raw(raw), "ac")


def test_reflection_of_25_and_100_ohm_loads_have_opposite_signs(tmp_path):
    ac = ports_plot(tmp_path)
    low = measure.reflection(vector(ac, "v(plow)"), 2.0)
    high = measure.reflection(vector(ac, "v(phigh)"), 2.0)
    np.testing.assert_allclose(low, -1.0 / 3.0, atol=1e-6)
    np.testing.assert_allclose(high, 1.0 / 3.0, atol=1e-6)


def test_matched_6_db_pad_has_known_k_and_delta_from_either_port(tmp_path):
    ac = ports_plot(tmp_path)
    forward = vector(ac, "v(f1)"), vector(ac, "v(f2)")
    reverse = vector(ac, "v(r1)"), vector(ac, "v(r2)")
    loss = 10 ** (-6.0 / 20)

    s11, s12, s21, s22 = measure.s_from_ac(*forward, *reverse, 2.0)
    np.testing.assert_allclose(s21, loss, rtol=1e-4)
    np.testing.assert_allclose(s12, loss, rtol=1e-4)
    assert np.all(np.abs(s11) < 1e-4) and np.all(np.abs(s22) < 1e-4)

    # port 2 taken as port 1
    swapped = measure.s_from_ac(reverse[1], reverse[0], forward[1], forward[0], 2.0)
    for s in (measure.rollett(s11, s12, s21, s22), measure.rollett(*swapped)):
        k, delta = s
        np.testing.assert_allclose(k, (1 + loss ** 4) / (2 * loss ** 2), rtol=1e-3)
        np.testing.assert_allclose(delta, loss ** 2, rtol=1e-3)


def test_rollett_of_unequal_two_port_in_both_port_orders():
    s11, s12, s21, s22 = 0.5, 0.1, 2.0, 0.25j
    for k, delta in (measure.rollett(s11, s12, s21, s22),
                     measure.rollett(s22, s21, s12, s11)):
        assert k == pytest.approx(1.8578125, rel=1e-12)
        assert delta == pytest.approx(math.sqrt(0.055625), rel=1e-12)


def test_rollett_refuses_non_finite():
    with pytest.raises(MeasurementError):
        measure.rollett(0.5, np.nan, 2.0, 0.1)


@pytest.mark.parametrize("values, kind, expected", [
    ([5.0, 2.0, 3.0], "max", 5.0),
    ([2.0, 3.0, 5.0], "max", 5.0),
    ([1.0, 4.0, 3.0], "min", 1.0),
    ([4.0, 3.0, 1.0], "min", 1.0),
    ([-2.0, -7.0], "min", -7.0),
    ([-7.0, -2.0], "max", -2.0),
])
def test_worst_picks_extreme_first_or_last(values, kind, expected):
    assert measure.worst(values, kind) == expected


@pytest.mark.parametrize("values, kind", [
    ([], "max"), ([1.0, np.nan], "min"), ([np.inf, 1.0], "max"), ([1.0], "mean"),
])
def test_worst_refuses_empty_non_finite_or_bad_kind(values, kind):
    with pytest.raises(MeasurementError):
        measure.worst(values, kind)


# ------------------------------------------------------------------
# Compression and intercept of a cubic
# ------------------------------------------------------------------

A1 = 4.0
A_1DB = 0.5
A3 = (4.0 / 3.0) * A1 * (1 - 10 ** (-1 / 20)) / A_1DB ** 2


def cubic(x):
    return A1 * x - A3 * x ** 3


def cubic_sweep(pin_dbm):
    t = uneven_time(30e-9)
    gain = []
    for level in pin_dbm:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        out = measure.phasors(t, cubic(amplitude * carrier(t)), F0, 30e-9)[1]
        gain.append(measure.dbm(out) - level)
    return np.array(gain)


def test_cubic_compresses_1_db_at_known_input_and_output_power():
    pin = np.arange(-20.0, 8.01, 0.5)
    gain = cubic_sweep(pin)
    expected_in = 10 * math.log10(A_1DB ** 2 / 2 / 50 / 1e-3)
    expected_out = expected_in + 20 * math.log10(A1) - 1.0

    for reference in (None, 20 * math.log10(A1)):
        p_in, p_out = measure.compression_point(pin, gain, reference)
        assert p_in == pytest.approx(expected_in, abs=0.02)
        assert p_out == pytest.approx(expected_out, abs=0.02)


def test_compression_point_refuses_sweep_that_never_compresses():
    pin = np.arange(-20.0, -9.99, 1.0)
    with pytest.raises(MeasurementError, match="never"):
        measure.compression_point(pin, cubic_sweep(pin))


def test_cubic_two_tone_gives_known_intercept_for_either_tone_order():
    f1, f2 = 900e6, 901e6
    f_sample = 8e9
    t = np.arange(8001) / f_sample
    input_intercept = math.sqrt(4 * A1 / (3 * A3))
    amplitude = input_intercept / math.sqrt(1000.0)
    x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    freqs, amps = measure.spectrum(t, cubic(x), 0.0, 1e-6, f_sample)

    expected = measure.dbm(A1 * input_intercept)
    assert measure.two_tone_ip3(freqs, amps, f1, f2) == pytest.approx(expected, abs=0.1)
    assert measure.two_tone_ip3(freqs, amps, f2, f1) == pytest.approx(expected, abs=0.1)


def line_volts(p_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


@pytest.mark.parametrize("im_low, im_high", [(-40.0, -50.0), (-50.0, -40.0)])
def test_two_tone_reports_lower_intercept_for_either_order(im_low, im_high):
    freqs = np.arange(897e6, 904.5e6, 1e6)
    levels = {899e6: im_low, 900e6: 0.0, 901e6: 0.0, 902e6: im_high}
    amps = np.array([line_volts(levels.get(f, -100.0)) for f in freqs])
    for f1, f2 in ((900e6, 901e6), (901e6, 900e6)):
        assert measure.two_tone_ip3(freqs, amps, f1, f2) == pytest.approx(20.0)


def test_two_tone_refuses_missing_product():
    freqs = np.array([900e6, 901e6, 902e6])
    amps = np.full(3, 0.1)
    with pytest.raises(MeasurementError, match="no spectral line"):
        measure.two_tone_ip3(freqs, amps, 900e6, 901e6)


def test_two_tone_refuses_zero_product():
    freqs = np.arange(899e6, 902.5e6, 1e6)
    amps = np.array([0.0, 0.1, 0.1, 1e-4])
    with pytest.raises(MeasurementError, match="zero"):
        measure.two_tone_ip3(freqs, amps, 900e6, 901e6)


# ------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------

def test_spur_away_from_harmonics_is_found_in_dbc():
    t = uneven_time(100e-9, points_per_period=64)
    x = (0.3 + np.cos(2 * np.pi * F0 * t) + 0.2 * np.cos(2 * np.pi * 2 * F0 * t)
         + 0.01 * np.cos(2 * np.pi * 1.33e9 * t))
    freqs, amps = measure.spectrum(t, x, 0.0, 100e-9, 64 * F0)
    assert measure.largest_spur_dbc(freqs, amps, F0, 20e6) == pytest.approx(-40.0, abs=0.05)


def test_sideband_inside_the_guard_is_not_a_spur():
    t = uneven_time(100e-9, points_per_period=64)
    x = np.cos(2 * np.pi * F0 * t) + 0.1 * np.cos(2 * np.pi * (F0 + 10e6) * t) \
        + 0.001 * np.cos(2 * np.pi * 500e6 * t)
    freqs, amps = measure.spectrum(t, x, 0.0, 100e-9, 64 * F0)
    assert measure.largest_spur_dbc(freqs, amps, F0, 20e6) == pytest.approx(-60.0, abs=0.2)


def test_spur_refuses_guard_that_covers_the_band():
    freqs = np.arange(0.0, 3e9, 10e6)
    amps = np.ones(freqs.size)
    with pytest.raises(MeasurementError):
        measure.largest_spur_dbc(freqs, amps, F0, 450e6)
