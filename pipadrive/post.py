# ------------------------------------------------------------------
# post.py  Bench figures from the ngspice raw files
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

# One BLAS thread, as each run has one core. The two-tone fit ran three
# times slower on all eight.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from pipadrive import measure, rawfile
from pipadrive.measure import MeasurementError

F0 = 900e6
R_PORT = 50.0
IREF = 50e-6
MIRROR_RATIO = 12 * 80
DRIVE_DBM = 1.0
SMALL_SIGNAL_DBM = -20.0
IQ_TEMPERATURES = (-40, -15, 0, 25, 50, 85)
WINDOW = 20e-9
# the kit holds its thick-oxide models to 5.5 V across the gate
GATE_DRAIN_RATING_V = 5.5
SUPPLY_BAND = (100e3, 1e9)
SUPPLY_STEPS = (150e-9, 450e-9)
SUPPLY_STEP_V = 0.6
SUPPLY_EDGES = (("5ns", "supply_5n.raw"), ("100ns", "supply_100n.raw"))
# a mismatched load's spurs are read over the last 100 ns, away from the
# envelope's own settling sidebands
SPUR_SPAN = 100e-9
SPUR_GUARD = 20e6
# the die's own rows hold from 100 MHz, and below it the die relies on its drain feed
DIE_BAND = (100e6, 6e9)
DIE_LOW_BAND = (10e6, 100e6)
TWO_TONE_DBM = (-16.0, -10.0)
TONE_SPACING = 1e6
TWO_TONE_ORDER = 7
# ninth and eleventh order, just beyond the fit
FLOOR_LINES = (F0 - 5.5e6, F0 - 4.5e6, F0 + 4.5e6, F0 + 5.5e6)
FLOOR_MARGIN_DB = 20.0


# ---------------------------------------------------------------- helpers

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def reference_current():
    """IREF of this run: a row's iref where it sets one, else the decks' default."""
    text = os.environ.get("SIGNOFF_IREF")
    if text is None:
        return IREF
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_IREF is not a number: {text!r}") from None
    if not 1e-6 <= value <= 1e-3:
        raise MeasurementError(f"SIGNOFF_IREF of {value:g} A is not a current in amperes")
    return value


def corner_value(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    return float(text)


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def only_plot(path):
    plots = rawfile.read_raw(path)
    if len(plots) != 1:
        raise MeasurementError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]


def signal(plot, name):
    return np.real(rawfile.vector(plot, name))


def sparameter(plot, name):
    # ngspice writes s_1_1 when asked by name and v(s_1_1) in a -r file
    if name not in plot.vectors and f"v({name})" in plot.vectors:
        name = f"v({name})"
    return rawfile.vector(plot, name)


def supply_current(plot, source):
    # ngspice names a source current i(v) or v#branch; a delivering supply reads negative
    for name in (f"i({source})", f"{source}#branch"):
        if name in plot.vectors:
            return -np.real(plot.vectors[name])
    return -np.real(rawfile.vector(plot, f"i({source})"))


def array_current(plot):
    """Settled array current, drawn through the choke's supply."""
    time = signal(plot, "time")
    return measure.final_value(time, supply_current(plot, "vchoke"), time[-1], band=10e-6)


def settled_phasor(time, values, t_end, db_band=0.05):
    """Fundamental over the last window, checked against the window before."""
    last = measure.phasors(time, values, F0, t_end, WINDOW, harmonics=1)
    before = measure.phasors(time, values, F0, t_end - WINDOW, WINDOW, harmonics=1)
    if abs(before[1]) == 0 or not np.isfinite(abs(before[1])):
        raise MeasurementError("fundamental is zero or not finite")
    change = abs(20 * np.log10(abs(last[1]) / abs(before[1])))
    if change > db_band:
        raise MeasurementError(f"fundamental still moving by {change:.3f} dB")
    return last


def crossing_time(time, values, level):
    above = np.nonzero(values >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError("no rising crossing")
    k = above[0]
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


# ---------------------------------------------------------------- benches

def sparam(folder):
    wide = only_plot(folder / "sparam_wide.raw")
    band = only_plot(folder / "sparam_band.raw")

    frequency = np.real(rawfile.vector(wide, "frequency"))
    s11, s12, s21, s22 = (sparameter(wide, f"s_{a}_{b}") for a, b in ("11", "12", "21", "22"))
    k, delta = measure.rollett(s11, s12, s21, s22)
    inside = (frequency >= 10e6 * 0.999) & (frequency <= 6e9 * 1.001)

    band_frequency = np.real(rawfile.vector(band, "frequency"))
    band_s11 = sparameter(band, "s_1_1")
    band_s21 = sparameter(band, "s_2_1")
    s21_db = np.interp(F0, band_frequency, 20 * np.log10(np.abs(band_s21)))

    emit("s21_db", s21_db)
    emit("s11_worst_db", measure.worst(20 * np.log10(np.abs(band_s11)), "max"))
    emit("k_min", measure.worst(k[inside], "min"))
    emit("delta_max", measure.worst(delta[inside], "max"))


def die(folder):
    wide = only_plot(folder / "die_wide.raw")
    band = only_plot(folder / "die_band.raw")

    frequency = np.real(rawfile.vector(wide, "frequency"))
    s = [sparameter(wide, f"s_{a}_{b}") for a, b in ("11", "12", "21", "22")]
    k, delta = measure.rollett(*s)
    mu = measure.edwards_mu(*s)
    upper = measure.band(frequency, *DIE_BAND)
    lower = measure.band(frequency, *DIE_LOW_BAND)

    band_frequency = np.real(rawfile.vector(band, "frequency"))
    if not band_frequency[0] <= F0 <= band_frequency[-1]:
        raise MeasurementError("die: the band sweep does not hold 900 MHz")
    s21_db = np.interp(F0, band_frequency, 20 * np.log10(np.abs(sparameter(band, "s_2_1"))))

    k_min, f_least = measure.worst_at(frequency[upper], k[upper], "min")
    emit("k_min", k_min)
    emit("delta_max", measure.worst(delta[upper], "max"))
    emit("k_min_mhz", f_least / 1e6)
    emit("s21_db", s21_db)
    emit("k_low", measure.worst(k[lower], "min"))
    emit("mu_low", measure.worst(mu[lower], "min"))


def idle(folder):
    plot = only_plot(folder / "idle.raw")
    time = signal(plot, "time")
    total = supply_current(plot, "vsup") + supply_current(plot, "vchoke")

    idd = measure.final_value(time, total, time[-1], band=10e-6)
    iq = array_current(plot)
    emit("idd_ma", idd * 1e3)
    emit("ratio_error_pct", (iq / (MIRROR_RATIO * reference_current()) - 1) * 100)


def iq_temp(folder):
    currents = {}
    for temperature in IQ_TEMPERATURES:
        currents[temperature] = array_current(only_plot(folder / f"iq_temp_{temperature}.raw"))
    reference = currents[25]
    departures = [abs(current / reference - 1) * 100 for current in currents.values()]
    emit("drift_pct", measure.worst(np.array(departures), "max"))


def burst(folder):
    plot = only_plot(folder / "burst.raw")
    time = signal(plot, "time")
    enable = signal(plot, "v(en)")
    output = signal(plot, "v(p2)")
    source = signal(plot, "v(src)")
    supply = supply_current(plot, "vsup") + supply_current(plot, "vchoke")

    t_enable = crossing_time(time, enable, 0.5 * np.max(enable))

    # disabled state
    off_current = measure.final_value(time, supply, t_enable - 5e-9, band=1e-6)
    disabled = time < t_enable
    emit("ioff_ua", off_current * 1e6)
    emit("iref_min_v", float(np.min(signal(plot, "v(iref)")[disabled])))

    # start-up and gain
    final = settled_phasor(time, output, time[-1])
    times, amplitudes = measure.period_amplitudes(time, output, F0, t_enable, time[-1])
    startup = measure.startup_time(times, amplitudes, t_enable, abs(final[1]), db_band=0.5)
    available = measure.dbm(abs(settled_phasor(time, source, time[-1])[1]) / 2)
    emit("startup_ns", startup * 1e9)
    emit("gain_db", measure.dbm(abs(final[1])) - available)


def shutdown_drive(folder):
    plot = only_plot(folder / "shutdown_drive.raw")
    time = signal(plot, "time")
    t_end = time[-1]
    supply = supply_current(plot, "vsup") + supply_current(plot, "vchoke")
    source = settled_phasor(time, signal(plot, "v(src)"), t_end)[1]
    output = settled_phasor(time, signal(plot, "v(p2)"), t_end)[1]
    dc = measure.phasors(time, supply, F0, t_end, WINDOW, harmonics=1)[0]
    gate = signal(plot, "v(xdut.gate)")[time >= t_end - WINDOW]
    emit("p_avail_dbm", measure.dbm(abs(source) / 2))
    emit("ioff_ma", 1e3 * np.real(dc))
    emit("isolation_db", measure.dbm(abs(source) / 2) - measure.dbm(abs(output)))
    emit("gate_peak_v", float(np.max(gate)))
    emit("gate_mean_v", float(np.mean(gate)))


def step(folder, t_on=100e-9, t_off=400e-9):
    plot = only_plot(folder / "step.raw")
    time = signal(plot, "time")
    output = signal(plot, "v(p2)")
    nodes = [signal(plot, "v(xdut.gate)"), signal(plot, "v(xdut.vbias)")]
    t_end = time[-1]

    settle = []
    for t_step, t_stop in ((t_on, t_off), (t_off, t_end)):
        for node in nodes:
            times, means = measure.period_means(time, node, F0, t_step, t_stop)
            final = measure.final_value(times, means, times[-1], band=0.5e-3)
            settle.append(measure.settle_time(times, means, t_step, final, 1e-3))

    # output amplitude, judged in dB when on and against 1 % of on when off
    on_amplitude = abs(settled_phasor(time, output, t_off)[1])
    times, amplitudes = measure.period_amplitudes(time, output, F0, t_on, t_off)
    settle.append(measure.amplitude_settle_time(times, amplitudes, t_on, on_amplitude, db_band=0.1))
    times, amplitudes = measure.period_amplitudes(time, output, F0, t_off, t_end)
    settle.append(measure.rise_above_time(times, amplitudes, t_off, 0.01 * on_amplitude))

    emit("settle_ns", max(settle) * 1e9)


def drive_level(path, vdd):
    """Figures of one driven level from its raw file, the supply at vdd volts."""
    plot = only_plot(path)
    time = signal(plot, "time")
    t_end = time[-1]
    source = settled_phasor(time, signal(plot, "v(src)"), t_end)[1]
    port = measure.phasors(time, signal(plot, "v(p1)"), F0, t_end, WINDOW, harmonics=1)[1]
    output = settled_phasor(time, signal(plot, "v(p2)"), t_end)[1]
    supply = supply_current(plot, "vsup") + supply_current(plot, "vchoke")
    dc = np.real(measure.phasors(time, supply, F0, t_end, WINDOW, harmonics=1)[0])

    p_avail = measure.dbm(abs(source) / 2)
    p_out = measure.dbm(abs(output))
    p_in_w = 0.5 * np.real(port * np.conj((source - port) / R_PORT))
    p_out_w = abs(output) ** 2 / 2 / R_PORT
    window = time >= t_end - WINDOW
    drain = signal(plot, "v(drain)")[window]
    return {
        "available":  p_avail,
        "output":     p_out,
        "gain":       p_out - p_avail,
        "phase":      float(np.degrees(np.angle(output / source))),
        "pae":        measure.pae_pct(p_out_w, p_in_w, vdd * dc),
        "supply":     float(dc),
        "peak":       float(np.max(drain)),
        "gate_drain": float(np.max(drain - signal(plot, "v(xdut.gate)")[window])),
    }


def drive_levels(folder, vdd=None):
    """Available power, gain, PAE, peak drain and gate-drain voltage of each level."""
    if vdd is None:
        vdd = corner_value("SIGNOFF_VDD")
    paths = sorted(folder.glob("drive_*.raw"), key=lambda path: int(path.stem.split("_")[1]))
    if len(paths) < 3:
        raise MeasurementError("drive: fewer than three levels were run")

    levels = [drive_level(path, vdd) for path in paths]
    return tuple([level[name] for level in levels]
                 for name in ("available", "gain", "pae", "peak", "gate_drain"))


def drive(folder):
    available, gain, pae, peak, gate_drain = drive_levels(folder)
    available = np.array(available)
    gain = np.array(gain)
    small = int(np.argmin(np.abs(available - SMALL_SIGNAL_DBM)))
    level = int(np.argmin(np.abs(available - DRIVE_DBM)))
    if abs(available[small] - SMALL_SIGNAL_DBM) > 0.05 or abs(available[level] - DRIVE_DBM) > 0.05:
        raise MeasurementError("drive: small-signal or drive level missing from the sweep")

    # 1 dB point over the stepped levels above small signal
    order = np.argsort(available)
    p1db_in, p1db_out = measure.compression_point(available[order], gain[order],
                                                   small_signal_gain_db=gain[small], db=1.0)

    emit("pout_dbm", available[level] + gain[level])
    emit("compression_db", gain[small] - gain[level])
    emit("p1db_out_dbm", p1db_out)
    emit("pae_pct", float(np.interp(p1db_in, available[order], np.array(pae)[order])))
    emit("peak_drain_v", max(peak))

    # largest drive that keeps the cells' gate-drain voltage inside the rating,
    # printed only where the stepped levels cross it
    stress = np.array(gate_drain)[order]
    emit("gate_drain_peak_v", float(stress.max()))
    if stress[0] < GATE_DRAIN_RATING_V <= stress.max():
        emit("rated_drive_dbm", crossing_time(available[order], stress, GATE_DRAIN_RATING_V))


def iq_mc(folder, cells=16):
    plot = only_plot(folder / "iq_mc.raw")
    time = signal(plot, "time")
    iq = array_current(plot)

    # A cell's current is its source voltage over Rs, and Rs is alike in
    # every cell but for mismatch, so the departure from the mean is read
    # from the voltages. Rs mismatch adds to the figure.
    drops = []
    for index in range(1, cells + 1):
        extracted = f"v(xdut.xcore.xcell{index}_s)"
        name = extracted if extracted in plot.vectors else f"v(xdut.xcore.xcell{index}.s)"
        source = signal(plot, name)
        drops.append(measure.final_value(time, source, time[-1], band=10e-6))
    drops = np.array(drops)
    if np.any(drops <= 0):
        raise MeasurementError("a unit cell's source node is not above VSS")
    departures = np.abs(drops / np.mean(drops) - 1) * 100

    emit("iq_ma", iq * 1e3)
    emit("cell_dev_pct", measure.worst(departures, "max"))


def supply(folder):
    ac = only_plot(folder / "supply_ac.raw")
    frequency = np.real(rawfile.vector(ac, "frequency"))
    gain_db, f_peak = measure.peak_response(frequency, rawfile.vector(ac, "v(xdut.vbias)"),
                                            *SUPPLY_BAND)
    emit("vbias_gain_db", gain_db)
    emit("vbias_gain_mhz", f_peak / 1e6)

    for label, name in SUPPLY_EDGES:
        plot = only_plot(folder / name)
        time = signal(plot, "time")
        rail = signal(plot, "v(vdd)")
        vbias = signal(plot, "v(xdut.vbias)")
        output = signal(plot, "v(p2)")
        marks = (*SUPPLY_STEPS, time[-1])

        # settled states before each step and at the end
        rails = [measure.final_value(time, rail, mark, band=1e-3) for mark in marks]
        biases = [measure.final_value(time, vbias, mark, band=1e-3) for mark in marks]
        amplitudes = [abs(settled_phasor(time, output, mark)[1]) for mark in marks]
        for k in range(len(marks) - 1):
            if abs(abs(rails[k + 1] - rails[k]) - SUPPLY_STEP_V) > 0.05:
                raise MeasurementError(
                    f"{name}: supply moved {rails[k + 1] - rails[k]:+.3f} V, "
                    f"not {SUPPLY_STEP_V} V")

        excursions, dips = [], []
        for k in range(len(marks) - 1):
            t_step, t_stop = marks[k], marks[k + 1]
            times, means = measure.period_means(time, vbias, F0, t_step, t_stop)
            excursions.append(measure.excursion(times, means, t_step, t_stop,
                                                biases[k], biases[k + 1]))
            times, amps = measure.period_amplitudes(time, output, F0, t_step, t_stop)
            dips.append(measure.envelope_dip_db(times, amps, t_step, t_stop,
                                                amplitudes[k], amplitudes[k + 1]))

        emit(f"vbias_{label}_mv", max(excursions, key=abs) * 1e3)
        emit(f"dip_{label}_db", max(dips))


def vswr(folder):
    """Stress, load power, supply current and spurs of each level into a mismatched load."""
    paths = sorted(folder.glob("vswr_*.raw"), key=lambda path: int(path.stem.split("_")[1]))
    if len(paths) < 2:
        raise MeasurementError("vswr: fewer than two levels were run")

    levels = []
    for index, path in enumerate(paths):
        plot = only_plot(path)
        time = signal(plot, "time")
        t_end = time[-1]
        window = time >= t_end - WINDOW
        source = settled_phasor(time, signal(plot, "v(src)"), t_end)[1]
        load_v = settled_phasor(time, signal(plot, "v(pl)"), t_end)
        load_i = measure.phasors(time, -supply_current(plot, "vload"), F0, t_end, WINDOW,
                                 harmonics=1)
        supply = supply_current(plot, "vsup") + supply_current(plot, "vchoke")
        drain = signal(plot, "v(drain)")[window]
        gate = signal(plot, "v(xdut.gate)")[window]
        freqs, amps = measure.spectrum(time, signal(plot, "v(pl)"), t_end - SPUR_SPAN, t_end,
                                       32 * F0)

        p_load = 0.5 * np.real(load_v[1] * np.conj(load_i[1]))
        if p_load <= 0:
            raise MeasurementError(f"{path.name}: the load takes no power")
        level = {
            "p_avail": measure.dbm(abs(source) / 2),
            "p_load": 10 * np.log10(p_load / 1e-3),
            "gate_drain": float(np.max(drain - gate)),
            "drain": float(np.max(drain)),
            "gate": float(np.max(gate)),
            "idd": 1e3 * np.real(measure.phasors(time, supply, F0, t_end, WINDOW,
                                                 harmonics=1)[0]),
            "spur": measure.largest_spur_dbc(freqs, amps, F0, SPUR_GUARD),
        }
        for name, unit in (("p_avail", "dbm"), ("p_load", "dbm"), ("gate_drain", "v"),
                           ("drain", "v"), ("gate", "v"), ("idd", "ma"), ("spur", "dbc")):
            emit(f"{name}_{unit}_{index}", level[name])
        levels.append(level)

    # largest drive that keeps the cells' gate-drain voltage inside the
    # rating, or the end of the stepped range where it is not crossed
    levels.sort(key=lambda level: level["p_avail"])
    available = np.array([level["p_avail"] for level in levels])
    stress = np.array([level["gate_drain"] for level in levels])
    emit("gate_drain_peak_v", float(stress.max()))
    if stress.max() < GATE_DRAIN_RATING_V:
        emit("rated_above_dbm", available[-1])
    elif stress[0] >= GATE_DRAIN_RATING_V:
        emit("rated_below_dbm", available[0])
    else:
        k = int(np.flatnonzero(stress >= GATE_DRAIN_RATING_V)[0])
        fraction = (GATE_DRAIN_RATING_V - stress[k - 1]) / (stress[k] - stress[k - 1])
        emit("rated_drive_dbm", available[k - 1] + fraction * (available[k] - available[k - 1]))
        for name, unit in (("idd", "ma"), ("p_load", "dbm")):
            values = [level[name] for level in levels]
            emit(f"{name}_rated_{unit}", values[k - 1] + fraction * (values[k] - values[k - 1]))


def sweep(folder):
    level = drive_level(folder / "sweep.raw", corner_value("SIGNOFF_VDD"))
    emit("p_avail_dbm", level["available"])
    emit("pout_dbm", level["output"])
    emit("gain_db", level["gain"])
    emit("phase_deg", level["phase"])
    emit("pae_pct", level["pae"])
    emit("idd_ma", level["supply"] * 1e3)
    emit("peak_drain_v", level["peak"])


def level_tag(level_dbm):
    sign = "m" if level_dbm < 0 else "p"
    return f"{sign}{abs(level_dbm):g}".replace(".", "p")


def two_tone_level(path):
    """Available and output power a tone, IM3 products and floor of one level.

    The last envelope period (1 / TONE_SPACING) is fitted on the raw points
    with every product up to TWO_TONE_ORDER and the lines of FLOOR_LINES,
    whose largest sets the floor. It holds the numerical floor and what
    the fit leaves out.
    """
    plot = only_plot(path)
    time = signal(plot, "time")
    t_stop = time[-1]
    t_start = t_stop - 1.0 / TONE_SPACING
    f_low, f_high = F0 - TONE_SPACING / 2, F0 + TONE_SPACING / 2

    tones = measure.tone_fit(time, signal(plot, "v(src)"), [f_low, f_high], t_start, t_stop)
    available = [measure.dbm(abs(tone) / 2) for tone in tones]
    if abs(available[0] - available[1]) > 0.01:
        raise MeasurementError(f"{path.name}: the two tones differ in level")

    products = measure.intermodulation_frequencies(f_low, f_high, TWO_TONE_ORDER)
    lines = np.concatenate((products, FLOOR_LINES))
    output = np.abs(measure.tone_fit(time, signal(plot, "v(p2)"), lines, t_start, t_stop))

    def level(f):
        return measure.dbm(output[int(np.argmin(np.abs(lines - f)))])

    p_low, p_high = level(f_low), level(f_high)
    im3_low, im3_high = level(2 * f_low - f_high), level(2 * f_high - f_low)
    floor = max(level(f) for f in FLOOR_LINES)
    return {
        "p_avail": float(np.mean(available)),
        "pout": float(np.mean([p_low, p_high])),
        "im3_lower": im3_low - p_low,
        "im3_upper": im3_high - p_high,
        "im3_dbm": float(np.mean([im3_low, im3_high])),
        "oip3": measure.two_tone_ip3(lines, output, f_low, f_high),
        "floor": floor - min(p_low, p_high),
    }


def two_tone(folder):
    paths = sorted(folder.glob("two_tone_*.raw"), key=lambda path: int(path.stem.split("_")[2]))
    if len(paths) != len(TWO_TONE_DBM):
        raise MeasurementError(f"two_tone: {len(paths)} levels were run, "
                               f"not {len(TWO_TONE_DBM)}")

    results = []
    for path, expected in zip(paths, TWO_TONE_DBM):
        result = two_tone_level(path)
        if abs(result["p_avail"] - expected) > 0.05:
            raise MeasurementError(f"{path.name}: {result['p_avail']:.2f} dBm a tone, "
                                   f"not {expected:g}")
        # a product within reach of the floor is not measured
        if result["floor"] > min(result["im3_lower"], result["im3_upper"]) - FLOOR_MARGIN_DB:
            raise MeasurementError(f"{path.name}: floor of {result['floor']:.1f} dBc "
                                   f"lies within {FLOOR_MARGIN_DB:g} dB of an IM3 product")
        tag = level_tag(expected)
        emit(f"p_avail_{tag}_dbm", result["p_avail"])
        emit(f"pout_{tag}_dbm", result["pout"])
        emit(f"im3_lower_{tag}_dbc", result["im3_lower"])
        emit(f"im3_upper_{tag}_dbc", result["im3_upper"])
        emit(f"oip3_{tag}_dbm", result["oip3"])
        emit(f"floor_{tag}_dbc", result["floor"])
        results.append(result)

    first, last = results[0], results[-1]
    emit("im3_slope", (last["im3_dbm"] - first["im3_dbm"]) / (last["p_avail"] - first["p_avail"]))


BENCHES = {
    "sparam": sparam,
    "die": die,
    "idle": idle,
    "iq_temp": iq_temp,
    "burst": burst,
    "step": step,
    "drive": drive,
    "iq_mc": iq_mc,
    "supply": supply,
    "shutdown_drive": shutdown_drive,
    "vswr": vswr,
    "sweep": sweep,
    "two_tone": two_tone,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pipadrive.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except MeasurementError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
