#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py  Datasheet plots from a whole sign-off run
# ------------------------------------------------------------------
import argparse
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pipadrive import measure, post, rawfile  # noqa: E402
from pipadrive.measure import MeasurementError  # noqa: E402

DOC       = ROOT / "doc"
SIZE      = (6.4, 4.0)
DPI       = 100
WIDE      = (10e6, 6e9)
GHZ_TICKS = (0.01, 0.03, 0.1, 0.3, 0.9, 3, 6)
TYPICAL   = "tt"
EXTRACTED = "* pa_core, extracted by Magic"

plt.rcParams.update({
    "font.size":        8,
    "axes.grid":        True,
    "grid.alpha":       0.3,
    "lines.linewidth":  1.2,
    "lines.markersize": 4,
    "legend.fontsize":  7,
})


# ---------------------------------------------------------------- run folder

def folder(path):
    if not path.is_dir():
        raise MeasurementError(f"{path}: no such folder")
    return path


def deck_text(path):
    try:
        return (path / "run.sp").read_text()
    except OSError as error:
        raise MeasurementError(f"{path / 'run.sp'}: {error.strerror}") from error


def deck_value(path, pattern, what):
    # The run's deck sets the corner's parameters both before and after the
    # bench, so a value is taken only when every setting of it agrees.
    found = set(re.findall(pattern, deck_text(path), flags=re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise MeasurementError(f"{path / 'run.sp'}: expected one {what}, "
                               f"found {', '.join(sorted(found)) or 'none'}")
    return found.pop()


def core_netlist(path):
    try:
        lines = (path / "cells.spice").read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path / 'cells.spice'}: {error.strerror}") from error
    if EXTRACTED not in lines:
        return "every block schematic"

    # parasitic elements of the extracted core, by their first letter
    start = lines.index(EXTRACTED)
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line[:1].upper())
    kind = "RC" if "R" in body else "C-only"
    return f"pa_core extracted ({kind}) from its drawn layout, the other blocks schematic"


def netlist_note(folders):
    notes = {core_netlist(path) for path in folders}
    if len(notes) != 1:
        raise MeasurementError(
            f"the benches ran on different netlists: {'; '.join(sorted(notes))}")
    return notes.pop()


@contextmanager
def named(path):
    """Measurement errors carry the file they came from."""
    try:
        yield
    except MeasurementError as error:
        if str(error).startswith(str(path)):
            raise
        raise MeasurementError(f"{path}: {error}") from error


def numbered(parent, pattern, first, what):
    """Paths sorted by their number, which must run from first without a gap."""
    numbers = {}
    for path in parent.iterdir():
        match = re.fullmatch(pattern, path.name)
        if match:
            numbers[int(match.group(1))] = path
    expected = list(range(first, first + len(numbers)))
    if sorted(numbers) != expected:
        missing = sorted(set(range(first, max(numbers) + 1)) - set(numbers))
        raise MeasurementError(f"{parent}: {what} {', '.join(map(str, missing))} missing")
    return [numbers[n] for n in expected]


# ---------------------------------------------------------------- benches

def drive_levels(run):
    path = folder(run / "spec" / "drive" / TYPICAL)
    vdd = float(deck_value(path, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "supply parameter"))
    listed = [float(word) for word in deck_value(path, r"^\s*foreach\s+p_avail\s+(.+)$",
                                                 "level list").split()]
    paths = numbered(path, r"drive_(\d+)\.raw", 0, "drive levels")
    if len(paths) != len(listed):
        raise MeasurementError(f"{path}: the deck steps {len(listed)} levels, "
                               f"{len(paths)} raw files are there")

    with named(path):
        available, gain, pae, _, _ = post.drive_levels(path, vdd)
    output = [level + step for level, step in zip(available, gain)]

    order = np.argsort(available)
    levels = {name: np.array(values)[order] for name, values in
              (("available", available), ("output", output), ("gain", gain), ("pae", pae))}
    if np.max(np.abs(levels["available"] - np.sort(listed))) > 0.05:
        raise MeasurementError(f"{path}: available power departs from the deck's levels")

    small = int(np.argmin(np.abs(levels["available"] - post.SMALL_SIGNAL_DBM)))
    if abs(levels["available"][small] - post.SMALL_SIGNAL_DBM) > 0.05:
        raise MeasurementError(f"{path}: no small-signal level at {post.SMALL_SIGNAL_DBM:g} dBm")
    p1db_in, p1db_out = measure.compression_point(levels["available"], levels["gain"],
                                                   small_signal_gain_db=levels["gain"][small])
    levels["small_gain"] = levels["gain"][small]
    levels["p1db_out"] = p1db_out
    levels["p1db_pae"] = float(np.interp(p1db_in, levels["available"], levels["pae"]))
    temperature = deck_value(path, r"^\.temp\s+(\S+)\s*$", "temperature")
    levels["corner"] = f"{TYPICAL}, {vdd:g} V, {temperature} C"
    return levels, path


def sparameters(run):
    path = folder(run / "spec" / "sparam" / TYPICAL)
    with named(path / "sparam_wide.raw"):
        wide = post.only_plot(path / "sparam_wide.raw")
        frequency = np.real(rawfile.vector(wide, "frequency"))
        s11, s12, s21, s22 = (post.sparameter(wide, f"s_{a}_{b}")
                              for a, b in ("11", "12", "21", "22"))
        k, _ = measure.rollett(s11, s12, s21, s22)
    inside = (frequency >= WIDE[0] * 0.999) & (frequency <= WIDE[1] * 1.001)

    with named(path / "sparam_band.raw"):
        band = post.only_plot(path / "sparam_band.raw")
        band_frequency = np.real(rawfile.vector(band, "frequency"))
        band_s21 = 20 * np.log10(np.abs(post.sparameter(band, "s_2_1")))
    return {
        "frequency": frequency[inside],
        "s11":       20 * np.log10(np.abs(s11[inside])),
        "s21":       20 * np.log10(np.abs(s21[inside])),
        "s22":       20 * np.log10(np.abs(s22[inside])),
        "k":         k[inside],
        "s21_f0":    float(np.interp(post.F0, band_frequency, band_s21)),
        "k_min":     measure.worst(k[inside], "min"),
    }, path


def final_iq(raw):
    with named(raw):
        return post.array_current(post.only_plot(raw))


def iq_temperature(run):
    bench = folder(run / "spec" / "iq_temp")
    corners = sorted((path for path in bench.iterdir() if path.is_dir()),
                     key=lambda path: (path.name != TYPICAL, path.name))
    if not corners or corners[0].name != TYPICAL:
        raise MeasurementError(f"{bench / TYPICAL}: no such folder")
    currents = {path.name: np.array([final_iq(path / f"iq_temp_{temperature}.raw")
                                     for temperature in post.IQ_TEMPERATURES])
                for path in corners}
    return currents, corners


def iq_mismatch(run):
    bench = folder(run / "spec" / "iq_mc")
    samples = numbered(bench, rf"{TYPICAL}_sample_(\d+)", 1, "samples")
    if len(samples) < 2:
        raise MeasurementError(f"{bench}: fewer than two {TYPICAL} mismatch samples")
    return np.array([final_iq(path / "iq_mc.raw") for path in samples]), samples


# ---------------------------------------------------------------- drawing

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, name, title, footnote):
    fig.suptitle(title, fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.text(0.01, 0.012, footnote, fontsize=6, color="0.35")
    path = DOC / name
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def broken(levels, name):
    """Levels further apart than the bench's step stay unjoined."""
    values = levels[name].astype(float)
    steps = np.diff(levels["available"])
    gaps = np.nonzero(steps > 1.5 * np.min(steps))[0] + 1
    return np.insert(levels["output"], gaps, np.nan), np.insert(values, gaps, np.nan)


def draw_gain_pae(levels, footnote):
    fig, (axis,) = figure()
    twin = axis.twinx()
    axis.plot(*broken(levels, "gain"), "o-", color="C0", label="transducer gain")
    twin.plot(*broken(levels, "pae"), "s-", color="C1", label="PAE")
    axis.axvline(levels["p1db_out"], color="0.4", linestyle=":",
                 label=f"output P1dB {levels['p1db_out']:.2f} dBm, "
                       f"PAE {levels['p1db_pae']:.1f} %")

    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("transducer gain (dB)", color="C0")
    twin.set_ylabel("PAE (%)", color="C1")
    twin.grid(False)
    lines = axis.get_legend_handles_labels()
    extra = twin.get_legend_handles_labels()
    axis.legend(lines[0] + extra[0], lines[1] + extra[1], loc="center left")
    return save(fig, "gain_pae.png",
                f"Gain and PAE at 900 MHz, 50 ohm source, {levels['corner']}", footnote)


def draw_sparam(sparams, footnote):
    fig, (upper, lower) = figure(rows=2)
    frequency = sparams["frequency"] / 1e9
    upper.semilogx(frequency, sparams["s11"], label="|S11|")
    upper.semilogx(frequency, sparams["s21"],
                   label=f"|S21|, {sparams['s21_f0']:.2f} dB at 900 MHz")
    upper.semilogx(frequency, sparams["s22"], label="|S22|")
    lower.loglog(frequency, sparams["k"], color="C3",
                 label=f"Rollett K, least {sparams['k_min']:.3f}")
    lower.axhline(1.0, color="0.4", linestyle="--", linewidth=0.8)

    for axis in (upper, lower):
        axis.axvline(post.F0 / 1e9, color="0.4", linestyle=":", linewidth=0.8)
    upper.text(post.F0 / 1e9, 1.02, "900 MHz", transform=upper.get_xaxis_transform(),
               ha="center", fontsize=7, color="0.3")
    upper.set_ylabel("dB")
    lower.set_ylabel("K")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(WIDE[0] / 1e9, WIDE[1] / 1e9)
    lower.set_xticks(GHZ_TICKS, [f"{tick:g}" for tick in GHZ_TICKS])
    upper.legend(loc="lower left", ncol=3)
    lower.legend(loc="upper left")
    return save(fig, "sparam.png", "S-parameters and stability, tt, board inductors at Q 20",
                footnote)


def draw_iq_temp(currents, footnote):
    fig, (axis,) = figure()
    reference = list(post.IQ_TEMPERATURES).index(25)
    for corner, iq in currents.items():
        drift = np.max(np.abs(iq / iq[reference] - 1)) * 100
        axis.plot(post.IQ_TEMPERATURES, iq * 1e3, "o-",
                  label=f"{corner}, largest change {drift:.2f} % from 25 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("idle current of the array (mA)")
    axis.legend(loc="best")
    return save(fig, "iq_temp.png", "Idle current against temperature, IREF 50 uA", footnote)


def draw_iq_mc(iq, footnote):
    fig, (axis,) = figure()
    mean = np.mean(iq)
    spread = np.std(iq, ddof=1) / mean
    axis.hist(iq * 1e3, bins="auto", color="C0", alpha=0.8, edgecolor="white",
              label=f"{iq.size} samples")
    axis.axvline(mean * 1e3, color="C3", linestyle="--",
                 label=f"mean {mean * 1e3:.2f} mA, sigma/mean {spread:.4f}")
    axis.set_xlabel("idle current of the array (mA)")
    axis.set_ylabel("samples")
    axis.legend(loc="upper left")
    return save(fig, "iq_mc.png", "Idle current over fixed-seed mismatch samples, tt", footnote)


def draw_sweep(curves, title, footnote, name):
    """Gain, PAE, AM-PM and supply current against output power, a line a corner."""
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 5.4), dpi=DPI, sharex=True)
    panels = [
        (axes[0, 0], "gain_db", "gain", "transducer gain (dB)"),
        (axes[0, 1], "pae_pct", "pae", "PAE (%)"),
        (axes[1, 0], "ampm_deg", "ampm", "AM-PM from -20 dBm (deg)"),
        (axes[1, 1], "idd_ma", "idd", "supply current (mA)"),
    ]
    for index, (corner, table) in enumerate(curves.items()):
        colour = f"C{index}"
        p1db = table["p1db"]
        for axis, key, at_p1db, label in panels:
            axis.plot(table["pout_dbm"], table[key], ".-", color=colour, markersize=2.5,
                      label=f"{corner}, P1dB {p1db['output']:.2f} dBm out")
            axis.axvline(p1db["output"], color=colour, linestyle=":", linewidth=0.8)
            axis.plot(p1db["output"], p1db[at_p1db], "o", color=colour, fillstyle="none",
                      markersize=6)
            axis.set_ylabel(label)

    for axis in axes[1]:
        axis.set_xlabel("output power (dBm)")
    axes[0, 0].legend(loc="lower left")
    return save(fig, name, title, footnote)


# ---------------------------------------------------------------- main

def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("run", type=Path, help="run folder, such as build/signoff/pipadrive")
    parser.add_argument("--label", default="", help="name of the run for the footnotes")
    args = parser.parse_args(argv[1:])

    # Every figure is measured before any PNG is written, so a broken run
    # leaves the plots of the last good one in place.
    try:
        if not args.label.strip():
            raise MeasurementError("LABEL is empty; name the run that made the plots")
        run = folder(args.run)
        levels, drive_folder = drive_levels(run)
        sparams, sparam_folder = sparameters(run)
        currents, temperature_folders = iq_temperature(run)
        iq, samples = iq_mismatch(run)
        netlist = netlist_note([drive_folder, sparam_folder, *temperature_folders, *samples])
    except MeasurementError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1

    footnote = f"{args.label.strip()}; {netlist}"
    written = [
        (draw_gain_pae(levels, footnote),
         f"small-signal gain {levels['small_gain']:.2f} dB, output P1dB "
         f"{levels['p1db_out']:.2f} dBm, PAE at P1dB {levels['p1db_pae']:.1f} %"),
        (draw_sparam(sparams, footnote),
         f"S21 {sparams['s21_f0']:.2f} dB at 900 MHz, least K {sparams['k_min']:.3f}"),
        (draw_iq_temp(currents, footnote),
         ", ".join(f"{corner} {np.min(iq_corner) * 1e3:.2f} to {np.max(iq_corner) * 1e3:.2f} mA"
                   for corner, iq_corner in currents.items())),
        (draw_iq_mc(iq, footnote),
         f"{iq.size} samples, sigma/mean {np.std(iq, ddof=1) / np.mean(iq):.4f}"),
    ]
    for path, summary in written:
        print(f"{path.relative_to(ROOT)}  {path.stat().st_size / 1e3:.1f} kB  {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
