# ------------------------------------------------------------------
# bench.py  Link-budget model bench at one corner
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import budget
from model.budget import ModelError
from pipadrive import rawfile
from pipadrive.measure import MeasurementError
from pipadrive.post import emit, only_plot, reference_current, settled_phasor

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

F0            = 900e6
TONE_SPACING  = 1e6
DRIVE_DBM     = 1.0
FIT_DBM       = (3.0, 5.0, 7.0)
LOW_DBM       = (-16.0, -10.0)
EXTRA_DBM     = (9.0, 11.0, 13.0)
TONE_BACKOFF  = 20.0
KNEE_FRACTION = 0.9

# A command runs outside signoff's spice folder, so it brings the same settings.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


# ---------------------------------------------------------------- runs

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def write_deck(template, folder, name, **fields):
    fields = {"HEADER": environment("SIGNOFF_HEADER"),
              "NETLIST": environment("SIGNOFF_NETLIST"),
              "ROOT": str(ROOT), "IREF": f"{reference_current():.6g}", **fields}
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("@m.", ""):
        raise ModelError(f"{template}: a field was left unfilled")
    path = folder / name
    path.write_text(text)
    return path


def simulate(deck, folder, expected):
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {result.returncode}"
        raise ModelError(f"{deck.name}: ngspice failed ({first.strip()})")
    for name in expected:
        if not (folder / name).exists():
            raise ModelError(f"{deck.name}: {name} was not written")


def scalar(plot, name):
    # ngspice writes a let vector that holds a voltage as v(name)
    if name not in plot.vectors and f"v({name})" in plot.vectors:
        name = f"v({name})"
    values = rawfile.vector(plot, name)
    if values.size != 1:
        raise ModelError(f"{name}: expected one value, found {values.size}")
    return complex(values[0])


def real_scalar(plot, name):
    value = scalar(plot, name)
    if not np.isfinite(value.real):
        raise ModelError(f"{name} is not finite")
    return value.real


# ---------------------------------------------------------------- netlist sizes

def instance_line(path, instance):
    """One instance of a hand-written netlist, continuations joined, comment cut."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != instance.lower():
            continue
        text = line
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            text += " " + following[1:]
        return text.split("$")[0]
    raise ModelError(f"{instance} not found in {path}")


def instance_size(path, instance):
    """w and l of one instance in a hand-written netlist."""
    sizes = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", instance_line(path, instance)))
    if "w" not in sizes or "l" not in sizes:
        raise ModelError(f"{instance}: no w and l in {path}")
    return float(sizes["w"]), float(sizes["l"])


def device_copy(path, instance, nodes):
    """An instance of the netlist with its four terminals on other nodes."""
    fields = instance_line(path, instance).split()
    if len(fields) < 6:
        raise ModelError(f"{instance}: not a four-terminal device in {path}")
    return " ".join([fields[0], *nodes, *fields[5:]])


def series_high_po(path, prefix):
    """Resistance and one-sigma mismatch (ohm) of res_high_po stripes in series.

    The stripes are the instances named prefix followed by a number, each
    with its own heads and its own mismatch draw.
    """
    lines = Path(path).read_text().splitlines()
    names = [line.split()[0] for line in lines
             if re.match(rf"{re.escape(prefix)}\d+\s", line, re.I)]
    if not names:
        raise ModelError(f"no {prefix} stripes in {path}")
    stripes = [budget.high_po(*instance_size(path, name)) for name in names]
    return (float(sum(ohm for ohm, _ in stripes)),
            float(np.sqrt(sum(sigma ** 2 for _, sigma in stripes))))


def string_units(path):
    """Units of the reference string, counted from the netlist."""
    count = sum(1 for line in Path(path).read_text().splitlines()
                if re.match(r"xrref\d+\s", line, re.I))
    if count == 0:
        raise ModelError(f"no reference string units in {path}")
    return count


# ---------------------------------------------------------------- operating point

def operating_point(folder):
    plot = only_plot(folder / "operating.raw")
    return {name: real_scalar(plot, name) for name in
            ("iq_ma", "gate_v", "vrd_v", "source_v", "tail_v", "ref_v", "mirror_v",
             "srcn_v", "comp_v", "nbias_v", "supply_v")}


def bias_devices(folder, values):
    """Drain current and transconductances of the bias block's key devices."""
    bias = ROOT / "netlist" / "pa_bias.spice"
    devices = "\n".join([
        device_copy(bias, "xmin", ("din", "gin", "sin", "0")),
        device_copy(bias, "xmloadm", ("dload", "dload", "vdd", "vdd")),
        device_copy(bias, "xmcs", ("dsink", "gsink", "0", "0")),
    ])
    voltages = {key.upper(): f"{values[key + '_v']:.6f}"
                for key in ("supply", "ref", "mirror", "srcn", "comp", "nbias")}
    deck = write_deck("devices.sp", folder, "devices.sp", DEVICES=devices, **voltages)
    simulate(deck, folder, ["devices.raw"])
    plot = only_plot(folder / "devices.raw")
    return {name: real_scalar(plot, name) for name in
            ("id_input", "gm_input", "gmb_input", "gm_load", "gm_sink")}


def array_sweeps(folder, values):
    transfer = only_plot(folder / "transfer.raw")
    v_gate = np.real(rawfile.vector(transfer, "v(gate)"))
    i_drain = -np.real(rawfile.vector(transfer, "i(vdrain)"))
    gm = np.gradient(i_drain, v_gate)
    values["array_id_ma"] = 1e3 * float(np.interp(values["gate_v"], v_gate, i_drain))
    values["array_gm_over_id"] = float(np.interp(values["gate_v"], v_gate, gm)) \
        / (1e-3 * values["array_id_ma"])

    # knee on the curve that carries twice the idle current, where the current
    # falls 10% under the saturation line through the upper half of the sweep
    curves = []
    for path in sorted(folder.glob("output_*.raw")):
        offset = float(path.stem.split("_", 1)[1])
        plot = only_plot(path)
        v_drain = np.real(rawfile.vector(plot, "v(drain)"))
        current = -np.real(rawfile.vector(plot, "i(vdrain)"))
        curves.append((offset, v_drain, current))
    if len(curves) < 2:
        raise ModelError("fewer than two output curves were written")
    curves.sort(key=lambda curve: curve[0])
    target = 2e-3 * values["array_id_ma"]
    chosen = [curve for curve in curves if curve[2][-1] >= target]
    if not chosen:
        raise ModelError("the output curves do not reach twice the idle current")
    _, v_drain, current = chosen[0]
    upper = v_drain >= 0.5 * v_drain[-1]
    slope, intercept = np.polyfit(v_drain[upper], current[upper], 1)
    below = np.flatnonzero(current < KNEE_FRACTION * (slope * v_drain + intercept))
    if below.size == 0:
        raise ModelError("the output curve has no knee")
    values["knee_v"] = float(v_drain[below[-1]])
    return values


def iq_error(values):
    bias = ROOT / "netlist" / "pa_bias.spice"
    core = ROOT / "netlist" / "pa_core.spice"

    # replica and its degeneration
    sigma_replica = budget.sigma_vt("nfet_g5v0d10v5", *instance_size(core, "xmr"))
    sigma_replica_rs = budget.sigma_resistor("res_generic_po", *instance_size(core, "xrsr"))

    # ratio string, RD against the reference units
    unit_ohm, sigma_unit = budget.high_po(*instance_size(bias, "xrd"))
    sigma_ratio = budget.ratio_sigma(sigma_unit / unit_ohm, string_units(bias))

    # first-stage offsets at the pair's gates, the loads and branch sinks
    # referred through the degenerated input transconductance. The pair's
    # bodies sit at VSS under sources near 2 V, so the body transconductance
    # adds to the degeneration's feedback.
    r_degeneration = values["tail_v"] / values["id_input"]
    gm_stage = values["gm_input"] / (
        1.0 + (values["gm_input"] + values["gmb_input"]) * r_degeneration)
    _, sigma_degeneration = series_high_po(bias, "xrdegn")
    offsets = {
        "input_pair":   budget.pair_offset(
            budget.sigma_vt("nfet_g5v0d10v5", *instance_size(bias, "xmin"))),
        "degeneration": budget.pair_offset(values["id_input"] * sigma_degeneration),
        "load_pair":    budget.pair_offset(
            budget.sigma_vt("pfet_g5v0d10v5", *instance_size(bias, "xmloadm")),
            values["gm_load"] / gm_stage),
        "compensation": budget.pair_offset(
            budget.sigma_vt("nfet_g5v0d10v5", *instance_size(bias, "xmcs")),
            values["gm_sink"] / gm_stage),
    }

    # unit cells
    stripes = sum(1 for line in core.read_text().splitlines()
                  if re.match(r"xrs\d+\s", line, re.I))
    sigma_cell = budget.sigma_vt("nfet_g5v0d10v5", *instance_size(core, "xm"))
    sigma_cell_rs = budget.sigma_resistor("res_generic_po", *instance_size(core, "xrs1")) \
        / np.sqrt(stripes)

    terms = budget.iq_error_terms(values["array_gm_over_id"], values["vrd_v"],
                                  sigma_replica, values["source_v"] * sigma_replica_rs,
                                  sigma_ratio, offsets,
                                  (sigma_cell, values["source_v"] * sigma_cell_rs, 16))
    return terms, budget.root_sum_square(terms.values())


# ---------------------------------------------------------------- small signal

def small_signal(folder, temp_c):
    plot = only_plot(folder / "waves.raw")
    v_source = scalar(plot, "v(src)")
    v_port = scalar(plot, "v(p1)")
    v_rfin = scalar(plot, "v(rfin)")
    v_drain = scalar(plot, "v(drain)")
    v_load = scalar(plot, "v(p2)")
    i_rfin = scalar(plot, "i(vin)")
    i_drain = scalar(plot, "i(vout)")

    p_port = budget.delivered_power(v_port, (v_source - v_port) / budget.R_PORT)
    p_rfin = budget.delivered_power(v_rfin, i_rfin)
    p_drain = budget.delivered_power(v_drain, i_drain)
    p_load = abs(v_load) ** 2 / (2.0 * budget.R_PORT)

    z_in = v_port / ((v_source - v_port) / budget.R_PORT)
    result = {
        "s21": budget.transducer_gain(v_load, v_source),
        "input_mismatch_db": budget.mismatch_loss_db(budget.reflection(z_in)),
        "input_loss_db": budget.loss_db(p_port, p_rfin),
        "core_gain_db": -budget.loss_db(p_rfin, p_drain),
        "output_loss_db": budget.loss_db(p_drain, p_load),
        # parallel form, which sets the power the network takes at a given swing
        "drain_load_ohm": float(1.0 / np.real(i_drain / v_drain)),
    }

    noise = only_plot(folder / "amplifier_noise.raw")
    output_noise = abs(scalar(noise, "onoise_spectrum"))
    result["output_noise_dbm_hz"] = float(budget.dbm(output_noise ** 2 / budget.R_PORT))
    result["noise_figure_db"] = budget.noise_figure_db(scalar(noise, "inoise_spectrum"), temp_c)

    for kind, name in (("high", "r_high"), ("generic", "r_generic")):
        plot = only_plot(folder / f"{kind}_noise.raw")
        ratio = budget.thermal_noise_ratio(scalar(plot, "onoise_spectrum"),
                                           real_scalar(plot, name), temp_c)
        if not 0.5 < ratio < 2.0:
            raise ModelError(f"{kind} poly resistor noise is {ratio:.3g} of 4kTR")
        result[f"poly_noise_{kind}"] = ratio
    return result


# ---------------------------------------------------------------- levels

def level_gain(path):
    """Available power (W) and complex transducer gain of one drive level."""
    plot = only_plot(path)
    time = np.real(rawfile.vector(plot, "time"))
    t_end = time[-1]
    source = settled_phasor(time, np.real(rawfile.vector(plot, "v(src)")), t_end)[1]
    output = settled_phasor(time, np.real(rawfile.vector(plot, "v(p2)")), t_end)[1]
    return budget.available_power(source), budget.transducer_gain(output, source)


def run_levels(folder, levels, tag):
    deck = write_deck("level.sp", folder, f"level_{tag}.sp",
                      LEVELS=" ".join(f"{level:g}" for level in levels))
    simulate(deck, folder, [f"level_{level:g}.raw" for level in levels])
    return [level_gain(folder / f"level_{level:g}.raw") for level in levels]


# ---------------------------------------------------------------- core

def core_figures(k1, measured, low=None):
    """P1dB, OIP3 and the drive-level gain of the core fitted to the levels.

    measured holds (available power in W, complex transducer gain) pairs
    near compression, and low two such pairs well below it.
    """
    p_levels = np.array([p for p, _ in measured], dtype=float)
    gains = np.array([g for _, g in measured], dtype=complex)
    core = budget.fit_core(k1, p_levels, gains, low=low)
    p1db_in = budget.compression_point(core, p_levels.max())
    p_tone = p1db_in * 10.0 ** (-TONE_BACKOFF / 10.0)
    return {
        "core":            core,
        "p1db_dbm":        float(budget.dbm(budget.output_power(core, p1db_in))),
        "p1db_in_dbm":     float(budget.dbm(p1db_in)),
        "oip3_dbm":        budget.oip3_dbm(core, p_tone, F0 - TONE_SPACING / 2,
                                           F0 + TONE_SPACING / 2),
        "gain_ss_db":      20.0 * np.log10(abs(k1)),
        "gain_drive_db":   20.0 * np.log10(abs(core.gain(budget.watts(DRIVE_DBM)))),
        "am_pm_p1db_deg":  float(core.am_pm_deg(p1db_in)),
        "fit_residual_db": budget.fit_residual_db(core, p_levels, gains),
    }


# ---------------------------------------------------------------- main

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    temp_c = float(environment("SIGNOFF_TEMP"))
    (folder / ".spiceinit").write_text(SPICEINIT)

    # operating point and array sweeps
    deck = write_deck("operating.sp", folder, "operating.sp")
    simulate(deck, folder, ["operating.raw"])
    values = operating_point(folder)
    values.update(bias_devices(folder, values))
    deck = write_deck("array.sp", folder, "array.sp",
                      GATE=f"{values['gate_v']:.6f}", SUPPLY=f"{values['supply_v']:.6f}")
    simulate(deck, folder, ["transfer.raw", "output_0.raw"])
    values.update(array_sweeps(folder, values))
    terms, iq_sigma = iq_error(values)

    # small signal, noise
    deck = write_deck("small_signal.sp", folder, "small_signal.sp")
    simulate(deck, folder, ["waves.raw", "amplifier_noise.raw",
                            "high_noise.raw", "generic_noise.raw"])
    linear = small_signal(folder, temp_c)
    k1 = linear["s21"]

    # core from single levels, more levels until the 1 dB point is inside
    levels = run_levels(folder, LOW_DBM + FIT_DBM, "fit")
    low, measured = levels[:len(LOW_DBM)], levels[len(LOW_DBM):]
    extra = list(EXTRA_DBM)
    while True:
        try:
            figures = core_figures(k1, measured, low)
            break
        except ModelError:
            if not extra:
                raise
            measured += run_levels(folder, [extra.pop(0)], f"extra_{len(measured)}")
    core = figures["core"]

    for name in ("p1db_dbm", "p1db_in_dbm", "oip3_dbm", "gain_ss_db", "gain_drive_db",
                 "am_pm_p1db_deg", "fit_residual_db"):
        emit(name, figures[name])
    emit("fit_levels", len(measured))

    # the drive level itself, never used by the fit
    if corner == "tt":
        p_check, gain_check = run_levels(folder, [DRIVE_DBM], "drive")[0]
        transistor = 20.0 * np.log10(abs(gain_check))
        model = 20.0 * np.log10(abs(core.gain(p_check)))
        emit("transistor_gain_drive_db", transistor)
        emit("gain_error_db", abs(model - transistor))

    for name in ("input_mismatch_db", "input_loss_db", "core_gain_db", "output_loss_db",
                 "drain_load_ohm", "output_noise_dbm_hz", "noise_figure_db",
                 "poly_noise_high", "poly_noise_generic"):
        emit(name, linear[name])

    # class A ceilings from the sweeps, referred to the output
    r_load = linear["drain_load_ohm"]
    swing = values["supply_v"] - values["knee_v"]
    p_swing = swing ** 2 / (2.0 * r_load)
    p_current = (1e-3 * values["array_id_ma"]) ** 2 * r_load / 2.0
    emit("knee_v", values["knee_v"])
    emit("psat_swing_dbm", float(budget.dbm(p_swing)) - linear["output_loss_db"])
    emit("psat_current_dbm", float(budget.dbm(p_current)) - linear["output_loss_db"])

    emit("iq_ma", values["iq_ma"])
    emit("array_gm_over_id", values["array_gm_over_id"])
    for name, value in terms.items():
        emit(f"iq_{name}_pct", 100.0 * value)
    emit("iq_sigma_over_mean", iq_sigma)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, rawfile.RawFileError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
