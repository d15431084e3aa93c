# ------------------------------------------------------------------
# test_two_tone.py  Tests of the two-tone fit and figures
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from pipadrive import measure, post
from pipadrive.measure import MeasurementError
from test_rawfile import write_raw
from test_supply import figures

F_LOW = 899.5e6
F_HIGH = 900.5e6
STEP = 25e-12
T_START = 150e-9
T_STOP = 1150e-9

# Stage y = A1 x + A2 x^2 - A3 x^3 + A0 on the port voltage x, half the
# source. For tones of peak a each, each third-order product is
# 3/4 A3 a^3 and each tone comes out at A1 a - 9/4 A3 a^3.
A0 = 0.02
A1 = 4.0
A2 = 0.3
A3 = 1.5


def uneven_time(t_start=0.0, t_stop=T_STOP, seed=2):
    """Time axis with steps spread over 0.4 to 1.0 of STEP, as a transient writes it."""
    rng = np.random.default_rng(seed)
    steps = STEP * rng.uniform(0.4, 1.0, int(2.6 * (t_stop - t_start) / STEP))
    t = t_start + np.cumsum(np.concatenate(([0.0], steps)))
    return np.concatenate((t[t < t_stop], [t_stop]))


def two_tones(t, amplitude, phases=(0.4, -1.1)):
    return amplitude * (np.cos(2 * np.pi * F_LOW * t + phases[0])
                        + np.cos(2 * np.pi * F_HIGH * t + phases[1]))


def stage(x):
    return A0 + A1 * x + A2 * x ** 2 - A3 * x ** 3


def expected_dbc(a):
    return 20 * math.log10(0.75 * A3 * a ** 3 / (A1 * a - 2.25 * A3 * a ** 3))


# ------------------------------------------------------------------
# Product frequencies
# ------------------------------------------------------------------

def test_products_of_third_order_hold_the_known_lines():
    lines = measure.intermodulation_frequencies(F_LOW, F_HIGH, 3) / 1e6
    expected = [0, 1, 898.5, 899.5, 900.5, 901.5, 1799, 1800, 1801,
                2698.5, 2699.5, 2700.5, 2701.5]
    assert lines == pytest.approx(expected)


def test_products_are_neither_negative_nor_repeated():
    lines = measure.intermodulation_frequencies(F_LOW, F_HIGH, 7)
    assert np.all(lines >= 0.0)
    assert np.all(np.diff(lines) > 0.4e6)
    assert lines[-1] == pytest.approx(7 * F_HIGH)


def test_products_refuse_a_bad_order():
    with pytest.raises(MeasurementError):
        measure.intermodulation_frequencies(F_LOW, F_HIGH, 0)
    with pytest.raises(MeasurementError):
        measure.intermodulation_frequencies(F_LOW, F_HIGH, 2.5)


# ------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------

def test_fit_finds_known_lines_in_a_window_of_no_whole_periods():
    # 1 us holds 899.5 periods of the lower tone, so an FFT would leak
    t = uneven_time()
    a = 0.05
    y = stage(two_tones(t, a))
    lines = np.concatenate((measure.intermodulation_frequencies(F_LOW, F_HIGH, 3),
                            [897.5e6, 902.5e6]))
    h = measure.tone_fit(t, y, lines, T_START, T_STOP)
    at = {round(f / 1e5): value for f, value in zip(lines, h)}

    assert at[0].real == pytest.approx(A0 + A2 * a ** 2, rel=1e-9)
    assert abs(at[8995]) == pytest.approx(A1 * a - 2.25 * A3 * a ** 3, rel=1e-9)
    assert abs(at[8985]) == pytest.approx(0.75 * A3 * a ** 3, rel=1e-7)
    assert abs(at[9015]) == pytest.approx(0.75 * A3 * a ** 3, rel=1e-7)
    assert abs(at[18000]) == pytest.approx(A2 * a ** 2, rel=1e-9)

    # the product at 2 f_low - f_high carries phase 2 phi_low - phi_high
    assert np.angle(-at[8985]) == pytest.approx(2 * 0.4 + 1.1, abs=1e-6)
    for empty in (8975, 9025):
        assert abs(at[empty]) < 1e-12


def test_fit_of_a_single_cosine_gives_its_phasor():
    t = uneven_time()
    h = measure.tone_fit(t, 0.7 * np.cos(2 * np.pi * 900e6 * t + 0.3), [900e6], T_START, T_STOP)
    assert h[0] == pytest.approx(0.7 * np.exp(0.3j), rel=1e-9)


def test_a_line_left_out_leaks_into_its_neighbours():
    t = uneven_time()
    y = two_tones(t, 0.05)
    h = measure.tone_fit(t, y, [F_LOW, 899e6], T_START, T_STOP)
    assert abs(h[1]) > 1e-3


def test_fit_refuses_whole_mhz_lines_among_the_products():
    # over 1 us the products on half MHz nearly span a line on a whole MHz
    t = uneven_time()
    lines = np.append(measure.intermodulation_frequencies(F_LOW, F_HIGH, 7),
                      [899e6, 900e6, 901e6])
    with pytest.raises(MeasurementError, match="told apart"):
        measure.tone_fit(t, stage(two_tones(t, 0.05)), lines, T_START, T_STOP)


def test_fit_refuses_lines_that_cannot_be_told_apart():
    t = uneven_time()
    with pytest.raises(MeasurementError, match="closer"):
        measure.tone_fit(t, two_tones(t, 0.1), [F_LOW, F_LOW + 0.1e6], T_START, T_STOP)


def test_fit_refuses_a_line_above_the_time_step():
    t = uneven_time()
    with pytest.raises(MeasurementError, match="resolve"):
        measure.tone_fit(t, two_tones(t, 0.1), [F_LOW, 40e9], T_START, T_STOP)


def test_fit_refuses_window_outside_data_or_non_finite_values():
    t = uneven_time()
    y = two_tones(t, 0.1)
    with pytest.raises(MeasurementError, match="outside"):
        measure.tone_fit(t, y, [F_LOW, F_HIGH], T_START, T_STOP + 10e-9)
    y[len(y) // 2] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.tone_fit(t, y, [F_LOW, F_HIGH], T_START, T_STOP)


# ------------------------------------------------------------------
# Whole bench from written raw files
# ------------------------------------------------------------------

def level_transient(p_tone_dbm, t_stop=T_STOP, floor=0.0):
    time = uneven_time(T_START, t_stop)
    v_tone = math.sqrt(8 * 50 * 1e-3 * 10 ** (p_tone_dbm / 10))
    source = two_tones(time, v_tone)
    output = stage(source / 2) + floor * np.cos(2 * np.pi * post.FLOOR_LINES[-1] * time)
    return ("Transient Analysis",
            [("time", "time", time), ("v(src)", "voltage", source), ("v(p2)", "voltage", output)])


def write_bench(folder, levels=post.TWO_TONE_DBM, **transient):
    for index, level in enumerate(levels):
        write_raw(folder / f"two_tone_{index}.raw", [level_transient(level, **transient)],
                  binary=True)


def test_bench_figures_from_a_known_cubic(tmp_path, capsys):
    write_bench(tmp_path)
    post.two_tone(tmp_path)
    printed = figures(capsys.readouterr().out)

    outputs = []
    for level in post.TWO_TONE_DBM:
        tag = post.level_tag(level)
        a = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 2
        tone = measure.dbm(A1 * a - 2.25 * A3 * a ** 3)
        dbc = expected_dbc(a)
        assert printed[f"p_avail_{tag}_dbm"] == pytest.approx(level, abs=1e-6)
        assert printed[f"pout_{tag}_dbm"] == pytest.approx(tone, abs=1e-4)
        assert printed[f"im3_lower_{tag}_dbc"] == pytest.approx(dbc, abs=1e-3)
        assert printed[f"im3_upper_{tag}_dbc"] == pytest.approx(dbc, abs=1e-3)
        assert printed[f"oip3_{tag}_dbm"] == pytest.approx(tone - dbc / 2, abs=1e-3)
        assert printed[f"floor_{tag}_dbc"] < dbc - 60
        outputs.append(tone + dbc)
    slope = (outputs[1] - outputs[0]) / (post.TWO_TONE_DBM[1] - post.TWO_TONE_DBM[0])
    assert printed["im3_slope"] == pytest.approx(slope, abs=1e-4)
    assert printed["im3_slope"] == pytest.approx(3.0, abs=0.05)

    # far below compression the intercept lies at A1^2 4 / (3 A3) on the port
    intercept = measure.dbm(A1 * math.sqrt(4 * A1 / (3 * A3)))
    assert printed[f"oip3_{post.level_tag(-16.0)}_dbm"] == pytest.approx(intercept, abs=0.1)


def test_level_tags():
    assert post.level_tag(-16.0) == "m16"
    assert post.level_tag(-10.0) == "m10"
    assert post.level_tag(2.5) == "p2p5"


def test_bench_refuses_a_floor_near_the_products(tmp_path):
    write_bench(tmp_path, floor=2e-5)
    with pytest.raises(MeasurementError, match="floor"):
        post.two_tone(tmp_path)


def test_bench_refuses_a_missing_level(tmp_path):
    write_bench(tmp_path, levels=post.TWO_TONE_DBM[:1])
    with pytest.raises(MeasurementError, match="levels"):
        post.two_tone(tmp_path)


def test_bench_refuses_a_wrong_level(tmp_path):
    write_bench(tmp_path, levels=(-16.0, -9.0))
    with pytest.raises(MeasurementError, match="a tone"):
        post.two_tone(tmp_path)


def test_bench_refuses_a_run_shorter_than_the_window(tmp_path):
    write_bench(tmp_path, t_stop=900e-9)
    with pytest.raises(MeasurementError, match="outside"):
        post.two_tone(tmp_path)
