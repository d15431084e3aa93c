# ------------------------------------------------------------------
# test_model.py  Tests of the link-budget model
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bench, budget
from model.budget import ModelError
from pipadrive.measure import MeasurementError
from pipadrive.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
# Synthetic cubic
# ------------------------------------------------------------------
# Envelope cubic y = x g1 (1 - |x|^2 / p0). Its gain falls 1 dB at
# p = p0 (1 - 10^(-1/20)), and its output intercept per tone is |g1|^2 p0,
# since the two-tone product is g1 A^3 / p0 against g1 A.

G1 = 4.5 * np.exp(0.7j)
P0 = 20e-3
FIT_LEVELS_DBM = (3.0, 5.0, 7.0)


def cubic_gain(p, g1=G1, p0=P0, am_pm=0.0):
    return g1 * (1.0 - (1.0 + 1j * am_pm) * np.asarray(p) / p0)


def cubic_levels(**shape):
    return [(float(budget.watts(level)), complex(cubic_gain(budget.watts(level), **shape)))
            for level in FIT_LEVELS_DBM]


def test_cubic_p1db_through_the_fit():
    figures = bench.core_figures(G1, cubic_levels())
    p1db_in = P0 * (1.0 - 10.0 ** (-1.0 / 20.0))
    p1db_out = p1db_in * abs(G1) ** 2 * 10.0 ** (-1.0 / 10.0)
    assert figures["p1db_in_dbm"] == pytest.approx(10 * np.log10(p1db_in / 1e-3), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(10 * np.log10(p1db_out / 1e-3), abs=0.01)
    assert figures["fit_residual_db"] < 1e-6


def test_cubic_intercept_through_the_fit():
    figures = bench.core_figures(G1, cubic_levels())
    oip3 = 10 * np.log10(abs(G1) ** 2 * P0 / 1e-3)
    assert figures["oip3_dbm"] == pytest.approx(oip3, abs=0.1)
    # a cubic's intercept lies 9.6 dB above its input 1 dB point
    iip3 = figures["oip3_dbm"] - figures["gain_ss_db"]
    assert iip3 - figures["p1db_in_dbm"] == pytest.approx(9.64, abs=0.1)


def test_cubic_gain_at_an_unfitted_level():
    figures = bench.core_figures(G1, cubic_levels())
    expected = 20 * np.log10(abs(cubic_gain(budget.watts(bench.DRIVE_DBM))))
    assert figures["gain_drive_db"] == pytest.approx(expected, abs=1e-6)


def test_am_pm_sign_follows_the_core():
    figures = bench.core_figures(G1, cubic_levels(am_pm=0.3))
    assert figures["am_pm_p1db_deg"] < -1.0
    figures = bench.core_figures(G1, cubic_levels(am_pm=-0.3))
    assert figures["am_pm_p1db_deg"] > 1.0


def test_expanding_core_with_no_1db_point_fails():
    levels = [(p, complex(G1 * (1.0 + p / P0))) for p, _ in cubic_levels()]
    with pytest.raises(ModelError):
        bench.core_figures(G1, levels)


def test_one_level_cannot_be_fitted():
    with pytest.raises(ModelError):
        bench.core_figures(G1, cubic_levels()[:1])


# ------------------------------------------------------------------
# Third order from low levels
# ------------------------------------------------------------------
# A mild third order with a seventh that takes over near compression,
# y = x g1 (1 - |x|^2 / PS - (|x|^2 / PH)^3). Its small-signal intercept
# is |g1|^2 PS, and the seventh order sets most of the 1 dB point.

PS = 50e-3
PH = 8.8e-3
LOW_LEVELS_DBM = (-16.0, -10.0)


def hard_gain(p):
    p = np.asarray(p)
    return G1 * (1.0 - p / PS - (p / PH) ** 3)


def levels_of(gain, levels_dbm):
    return [(float(budget.watts(level)), complex(gain(budget.watts(level))))
            for level in levels_dbm]


def test_low_levels_give_the_small_signal_intercept():
    high = levels_of(hard_gain, FIT_LEVELS_DBM)
    low = levels_of(hard_gain, LOW_LEVELS_DBM)
    figures = bench.core_figures(G1, high, low)
    assert figures["oip3_dbm"] == pytest.approx(10 * np.log10(abs(G1) ** 2 * PS / 1e-3), abs=0.1)
    assert figures["fit_residual_db"] < 1e-3

    # the levels near compression alone read the seventh order as a weak third
    assert bench.core_figures(G1, high)["oip3_dbm"] > figures["oip3_dbm"] + 5.0


def test_low_levels_keep_the_1db_point_of_the_near_levels():
    high = levels_of(hard_gain, FIT_LEVELS_DBM)
    figures = bench.core_figures(G1, high, levels_of(hard_gain, LOW_LEVELS_DBM))
    grid = np.linspace(1e-5, 5e-3, 200001)
    fall = -20 * np.log10(np.abs(hard_gain(grid) / G1))
    p1db_in = grid[np.argmax(fall >= 1.0)]
    assert figures["p1db_in_dbm"] == pytest.approx(10 * np.log10(p1db_in / 1e-3), abs=0.05)


def test_low_levels_leave_a_cubic_exact():
    figures = bench.core_figures(G1, cubic_levels(am_pm=0.2),
                                 levels_of(lambda p: cubic_gain(p, am_pm=0.2), LOW_LEVELS_DBM))
    exact = bench.core_figures(G1, cubic_levels(am_pm=0.2))
    for name in ("p1db_dbm", "oip3_dbm", "am_pm_p1db_deg"):
        assert figures[name] == pytest.approx(exact[name], abs=1e-6)


def test_a_common_gain_error_cancels_in_the_chord():
    # the transient reads every level a little off the AC k1
    error = 1.0 - 0.001 - 0.004j
    core = budget.fit_core(G1, *zip(*levels_of(lambda p: error * cubic_gain(p), FIT_LEVELS_DBM)),
                           low=levels_of(lambda p: error * cubic_gain(p), LOW_LEVELS_DBM))
    assert core.coefficients[0] / core.p_scale == pytest.approx(-error * G1 / P0, rel=1e-9)


@pytest.mark.parametrize("low_dbm", [(-16.0,), (-16.0, -10.0, -7.0), (-10.0, -10.0), (-16.0, 4.0)])
def test_low_levels_must_be_two_apart_and_below(low_dbm):
    with pytest.raises(ModelError):
        bench.core_figures(G1, cubic_levels(), levels_of(cubic_gain, low_dbm))


# ------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------

def test_swapped_tones_give_the_same_intercept():
    core = budget.fit_core(G1, *zip(*cubic_levels(am_pm=0.2)))
    forward = budget.oip3_dbm(core, 1e-5, 899.5e6, 900.5e6)
    swapped = budget.oip3_dbm(core, 1e-5, 900.5e6, 899.5e6)
    assert swapped == pytest.approx(forward, abs=1e-9)


def test_two_tone_products_fall_where_expected():
    core = budget.fit_core(G1, *zip(*cubic_levels()))
    frequency, waves = budget.two_tone(core, 1e-4, 899.5e6, 900.5e6)
    lines = {round(f / 1e5) * 1e5: abs(w) for f, w in zip(frequency, waves)}
    a = np.sqrt(1e-4)
    assert lines[898.5e6] == pytest.approx(abs(G1) * a ** 3 / P0, rel=1e-6)
    assert lines[901.5e6] == pytest.approx(abs(G1) * a ** 3 / P0, rel=1e-6)
    assert lines[899.5e6] == pytest.approx(abs(G1) * (a - 3 * a ** 3 / P0), rel=1e-6)


def test_coincident_tones_fail():
    core = budget.fit_core(G1, *zip(*cubic_levels()))
    with pytest.raises(ModelError):
        budget.oip3_dbm(core, 1e-5, 900e6, 900e6)


# ------------------------------------------------------------------
# Match losses
# ------------------------------------------------------------------

def test_reflection_sign_of_unequal_loads_in_both_orders():
    assert budget.reflection(100.0, 50.0) == pytest.approx(1.0 / 3.0)
    assert budget.reflection(50.0, 100.0) == pytest.approx(-1.0 / 3.0)
    assert budget.reflection(25.0, 50.0) == pytest.approx(-1.0 / 3.0)


def test_mismatch_loss_is_the_same_in_both_orders():
    forward = budget.mismatch_loss_db(budget.reflection(100.0, 50.0))
    backward = budget.mismatch_loss_db(budget.reflection(50.0, 100.0))
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(-10 * np.log10(8.0 / 9.0))


def test_complex_load_reflection_and_conjugate_match():
    gamma = budget.reflection(30 + 20j, 50.0)
    assert gamma == pytest.approx((-20 + 20j) / (80 + 20j))
    assert abs(budget.reflection(20 - 15j, 20 + 15j)) == pytest.approx(0.0, abs=1e-12)


def test_total_reflection_leaves_no_power():
    with pytest.raises(ModelError):
        budget.mismatch_loss_db(budget.reflection(0.0, 50.0))


# ------------------------------------------------------------------
# Quiescent current error and noise
# ------------------------------------------------------------------

def test_pelgrom_sigmas_follow_area():
    assert budget.sigma_vt("nfet_g5v0d10v5", 25, 0.5) == pytest.approx(8.2e-3 / np.sqrt(12.5))
    assert budget.sigma_resistor("res_high_po", 5.73, 7.5) == pytest.approx(
        2.06e-2 / np.sqrt(5.73 * 7.5))


def test_high_po_body_and_heads():
    ohm, sigma = budget.high_po(5.73, 7.5)
    body, head = 325.0 * 7.747 / 5.73, 345.83 / 5.73
    assert ohm == pytest.approx(body + head)
    assert sigma == pytest.approx(np.hypot(body * 2.06e-2 / np.sqrt(5.73 * 7.5),
                                           head * 6.3e-2 / np.sqrt(5.73)))
    # a longer unit has more body to each head, so its relative sigma falls
    long_ohm, long_sigma = budget.high_po(5.73, 16.3)
    assert long_sigma / long_ohm < 0.7 * sigma / ohm
    with pytest.raises(ModelError):
        budget.high_po(0.0, 7.5)


def test_ratio_sigma_of_a_string():
    assert budget.ratio_sigma(0.004, 12) == pytest.approx(0.004 * np.sqrt(13.0 / 12.0))
    assert budget.ratio_sigma(0.004, 12, 2) == pytest.approx(0.004 * np.sqrt(7.0 / 12.0))
    assert budget.ratio_sigma(0.004, 1) == pytest.approx(0.004 * np.sqrt(2.0))
    with pytest.raises(ModelError):
        budget.ratio_sigma(0.004, 0)


def test_pair_offset_is_root_two_of_one_device():
    assert budget.pair_offset(1e-3) == pytest.approx(1.41421e-3, rel=1e-5)
    assert budget.pair_offset(1e-3, 3.0) == pytest.approx(4.24264e-3, rel=1e-5)
    with pytest.raises(ModelError):
        budget.pair_offset(1e-3, -1.0)


def test_iq_error_terms():
    offsets = {"input_pair": 1.2e-3, "load_pair": 6e-3}
    terms = budget.iq_error_terms(4.0, 0.3, 2e-3, 0.024 * 0.03, 0.004, offsets,
                                  (1e-3, 0.0, 16))
    assert terms["replica"] == pytest.approx(8e-3)
    assert terms["replica_rs"] == pytest.approx(4.0 * 0.024 * 0.03)
    assert terms["ratio"] == pytest.approx(0.004)
    assert terms["input_pair"] == pytest.approx(0.004)
    assert terms["load_pair"] == pytest.approx(0.02)
    assert terms["unit_cells"] == pytest.approx(1e-3)
    assert budget.root_sum_square(terms.values()) == pytest.approx(
        np.sqrt(8e-3 ** 2 + 2.88e-3 ** 2 + 0.004 ** 2 + 0.004 ** 2 + 0.02 ** 2 + 1e-3 ** 2))

    # a doubled RD drop halves every offset term and no other
    doubled = budget.iq_error_terms(4.0, 0.6, 2e-3, 0.024 * 0.03, 0.004, offsets,
                                    (1e-3, 0.0, 16))
    assert doubled["load_pair"] == pytest.approx(0.01)
    assert doubled["replica"] == pytest.approx(8e-3)
    with pytest.raises(ModelError):
        budget.iq_error_terms(4.0, 0.0, 2e-3, 0.0, 0.004, offsets, (1e-3, 0.0, 16))
    with pytest.raises(ModelError):
        budget.iq_error_terms(4.0, 0.3, 2e-3, 0.0, 0.004, offsets, (1e-3, 0.0, 0))


def test_noise_figure_of_the_source_alone_is_zero():
    source = np.sqrt(4 * budget.BOLTZMANN * budget.kelvin(25.0) * 50.0)
    assert budget.noise_figure_db(source, 25.0) == pytest.approx(0.0, abs=1e-9)
    assert budget.noise_figure_db(source * np.sqrt(2.0), 25.0) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(ModelError):
        budget.noise_figure_db(source * 0.5, 25.0)


def test_instance_sizes_from_a_netlist():
    sizes = CASES / "sizes.spice"
    assert bench.instance_size(sizes, "xmone") == (40.0, 2.0)
    assert bench.instance_size(sizes, "xmtwo") == (25.0, 0.5)
    assert bench.instance_size(sizes, "xrone") == (4.0, 3.3)
    with pytest.raises(ModelError):
        bench.instance_size(sizes, "xmnone")
    with pytest.raises(ModelError):
        bench.instance_size(sizes, "xmthree")


def test_series_stripes_add_up(tmp_path):
    netlist = tmp_path / "series.spice"
    netlist.write_text("xrdegn1 a b VSS res w=2 l=14\nxrdegn2 b c VSS res w=2 l=20\n"
                       "xrdegp1 d e VSS res w=2 l=14\n* xrdegn3 c d VSS res w=2 l=9\n")
    short, sigma_short = budget.high_po(2.0, 14.0)
    long, sigma_long = budget.high_po(2.0, 20.0)
    ohm, sigma = bench.series_high_po(netlist, "xrdegn")
    assert ohm == pytest.approx(short + long)
    assert sigma == pytest.approx(np.hypot(sigma_short, sigma_long))
    assert sigma < sigma_short + sigma_long
    with pytest.raises(ModelError):
        bench.series_high_po(netlist, "xrdegq")


def test_string_units_are_counted(tmp_path):
    netlist = tmp_path / "string.spice"
    netlist.write_text("xrref1 a b VSS res\nxrref2 b c VSS res\n* xrref3 c d VSS res\n"
                       "xrd c d VSS res\n")
    assert bench.string_units(netlist) == 2
    netlist.write_text("xrd c d VSS res\n")
    with pytest.raises(ModelError):
        bench.string_units(netlist)


# ------------------------------------------------------------------
# Level runs from ngspice
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def level_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("level")
    shutil.copy(CASES / "level.cir", folder)
    subprocess.run(["ngspice", "-b", "level.cir"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder / "level_case.raw"


def test_level_gain_of_a_known_stage(level_raw):
    p_avail, gain = bench.level_gain(level_raw)
    assert p_avail == pytest.approx(0.2 ** 2 / 400.0, rel=1e-3)
    assert abs(gain) == pytest.approx(2.0, rel=1e-3)


CORRUPTIONS = {
    "truncated": lambda data: data[: len(data) // 2],
    "garbled":   lambda data: data.replace(b"No. Points:", b"No. Pints:", 1),
    "renamed":   lambda data: data.replace(b"v(p2)", b"v(p3)", 1),
}


@pytest.mark.parametrize("corruption", sorted(CORRUPTIONS))
def test_damaged_raw_file_fails(level_raw, tmp_path, corruption):
    damaged = tmp_path / f"{corruption}.raw"
    damaged.write_bytes(CORRUPTIONS[corruption](level_raw.read_bytes()))
    with pytest.raises((RawFileError, MeasurementError)):
        bench.level_gain(damaged)
