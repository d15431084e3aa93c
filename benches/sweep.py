#!/usr/bin/env python3
# ------------------------------------------------------------------
# sweep.py  Level sweep at tt and ss_hot for the datasheet
# ------------------------------------------------------------------
"""Run the sweep bench from -20 to +9 dBm available at tt and ss_hot and
write the figures to doc/sweep.md and the curves to doc/sweep.png.

Usage: python3 benches/sweep.py [JOBS]

The 1 dB steps run first at both corners. The 1 dB input point that they
give at each corner then sets the 0.25 dB steps within 3 dB of it, and the
drive bench runs at both corners for its own 1 dB point.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / 'doc'))

from pipadrive import measure  # noqa: E402
from pipadrive.measure import MeasurementError  # noqa: E402
import plots  # noqa: E402
sys.path.insert(0, str(ROOT / 'benches'))
from crossings import revision  # noqa: E402

CONFIG = Path('signoff/pipadrive.toml')
BUILD = Path('build/sweep')
RESULTS = Path('doc/sweep.md')
PICTURE = 'sweep.png'
CORNERS = ['tt', 'ss_hot']
LEAVES = ['pa_core', 'pa_input', 'pa_bias', 'pa_feedback', 'pa_enable']

COARSE = [float(level) for level in range(-20, 10)]
SMALL_SIGNAL = -20.0
FINE_STEP = 0.25
FINE_SPAN = 3.0
LEVEL_SLACK = 0.02

FIGURES = ['p_avail_dbm', 'pout_dbm', 'gain_db', 'phase_deg', 'pae_pct', 'idd_ma',
           'peak_drain_v']
DRIVE_FIGURES = ['p1db_out_dbm', 'pae_pct']

LINE = re.compile(r'^(\w+) (\w+)((?: \w+=\S+?)*): (\w+=.*)$')
ROW = re.compile(r'^row (\w+), (met|missed)')


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- runs

def read_lines(text, bench):
    """Figures by (corner, p_avail or None) of the lines that bench printed."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        parameters = dict(item.split('=') for item in match.group(3).split())
        level = parameters.get('p_avail')
        key = (match.group(2), None if level is None else float(level))
        figures = {}
        for item in match.group(4).split(','):
            name, _, value = item.strip().partition('=')
            try:
                figures[name] = float(value)
            except ValueError:
                raise SweepError(f'unparsed figure in: {line.strip()}') from None
        found[key] = figures
    return found


def signoff(bench, corners, out, jobs, levels=None, allowed=(0,)):
    command = ['signoff', 'sim', str(CONFIG), bench, '--corner', ','.join(corners),
               '-j', str(jobs), '--out', str(out)]
    if levels is not None:
        command += ['--at', 'p_avail=' + ','.join(f'{level:g}' for level in levels)]
    print(' '.join(command), flush=True)
    run = subprocess.run(command, capture_output=True, text=True)
    (out / 'signoff.log').parent.mkdir(parents=True, exist_ok=True)
    (out / 'signoff.log').write_text(run.stdout + run.stderr)
    if run.returncode not in allowed:
        tail = (run.stdout + run.stderr).strip().splitlines()[-3:]
        raise SweepError(f'{bench} exited {run.returncode}: ' + ' / '.join(tail))
    rows = [line.strip() for line in run.stdout.splitlines() if ROW.match(line.strip())]
    return read_lines(run.stdout, bench), rows


def sweep_levels(corners, levels, out, jobs):
    found, _ = signoff('sweep', corners, out, jobs, levels)
    results = {}
    for corner in corners:
        for level in levels:
            figures = found.get((corner, level))
            if figures is None:
                raise SweepError(f'sweep at {corner}, {level:g} dBm printed no figures '
                                 f'(see {out / "signoff.log"})')
            missing = [name for name in FIGURES if name not in figures]
            if missing:
                raise SweepError(f'sweep at {corner}, {level:g} dBm printed no '
                                 f'{", ".join(missing)}')
            if abs(figures['p_avail_dbm'] - level) > LEVEL_SLACK:
                raise SweepError(f'sweep at {corner}, {level:g} dBm measured '
                                 f'{figures["p_avail_dbm"]:g} dBm available')
            results[(corner, level)] = figures
    return results


def fine_levels(p1db_in, done):
    centre = round(p1db_in / FINE_STEP) * FINE_STEP
    count = int(round(FINE_SPAN / FINE_STEP))
    levels = [centre + FINE_STEP * step for step in range(-count, count + 1)]
    return [level for level in levels
            if COARSE[0] <= level <= COARSE[-1] and level not in done]


def netlists():
    """Check that every sweep run simulated the five leaves' C-only extractions."""
    paths = sorted(BUILD.glob('*/spec/sweep/*/cells.spice'))
    if not paths:
        raise SweepError(f'no cells.spice under {BUILD}')
    for path in paths:
        lines = path.read_text().splitlines()
        for leaf in LEAVES:
            marker = f'* {leaf}, extracted by Magic'
            if marker not in lines:
                raise SweepError(f'{path}: {leaf} is not its extraction')
            body = lines[lines.index(marker) + 1:]
            end = next(k for k, line in enumerate(body) if line.lower().startswith('.ends'))
            if any(line[:1].upper() == 'R' for line in body[:end]):
                raise SweepError(f'{path}: the {leaf} extraction holds resistors')
    return len(paths)


def conditions(corner):
    deck = next(BUILD.glob(f'coarse/spec/sweep/{corner}_p_avail_*/run.sp')).read_text()
    vdd = set(re.findall(r'^\.param vdd\s*=\s*(\S+)\s*$', deck, re.MULTILINE))
    temp = set(re.findall(r'^\.temp\s+(\S+)\s*$', deck, re.MULTILINE))
    if len(vdd) != 1 or len(temp) != 1:
        raise SweepError(f'{corner}: supply or temperature not found once in run.sp')
    return f'{float(vdd.pop()):g} V, {float(temp.pop()):g} C'


# ---------------------------------------------------------------- curves

def curve(results, corner):
    levels = sorted(level for (name, level) in results if name == corner)
    table = {name: np.array([results[(corner, level)][name] for level in levels])
             for name in FIGURES}
    table['level'] = levels
    available = table['p_avail_dbm']
    small = levels.index(SMALL_SIGNAL)

    # AM-PM against the small-signal level, wrapped to +-180 degrees
    ampm = (table['phase_deg'] - table['phase_deg'][small] + 180) % 360 - 180
    table['ampm_deg'] = ampm

    p1db_in, p1db_out = measure.compression_point(
        available, table['gain_db'], small_signal_gain_db=table['gain_db'][small])
    table['p1db'] = {
        'input': p1db_in,
        'output': p1db_out,
        'small_gain': table['gain_db'][small],
        'phase': table['phase_deg'][small],
        'gain': float(np.interp(p1db_in, available, table['gain_db'])),
        'pae': float(np.interp(p1db_in, available, table['pae_pct'])),
        'ampm': float(np.interp(p1db_in, available, ampm)),
        'idd': float(np.interp(p1db_in, available, table['idd_ma'])),
        'idle': table['idd_ma'][small],
        'peak_idd': float(table['idd_ma'].max()),
        'peak_idd_at': float(available[int(np.argmax(table['idd_ma']))]),
    }
    return table


# ---------------------------------------------------------------- report

def report(curves, drive, corners_text, fine, rev, minutes, runs, jobs, missed):
    lines = [f'Generated by benches/sweep.py at revision {rev}; do not edit.', '',
             '# Level sweep at 900 MHz', '',
             'The sweep bench runs the whole amplifier on the board at one available '
             'power a run, from a 50 ohm source into a 50 ohm load, with the supplies, '
             'IREF (50 uA), EN and the 150 ns transient at 25 ps steps of the drive bench. '
             'Every leaf is simulated from its extracted layout with capacitance only '
             '(C-only), which was checked in each run\'s netlist. Figures are taken over '
             'the last 20 ns. Gain is the transducer gain, AM-PM is the phase of v(p2) '
             'against v(src) less its value at -20 dBm, and the supply current is the '
             'DC current of both supplies.', '',
             'The levels run from -20 to +9 dBm available in 1 dB steps. The 1 dB input '
             'point that these steps gave at each corner was rounded to 0.25 dB, and '
             '0.25 dB steps were added within 3 dB of it. The drive bench and the '
             f'{runs} sweep runs took {minutes:.0f} minutes of wall time, {jobs} '
             'simulations at a time.', '',
             '## 1. Conditions', '',
             'The two corners below were run. ss_hot is the corner with the lowest 1 dB '
             'point in the specification\'s P1dB rows.', '',
             '| Corner | Supply, temperature | Passives | Input P1dB from 1 dB steps '
             '| 0.25 dB steps |',
             '|---|---|---|---|---|']
    passives = {'tt': 'typical', 'ss_hot': 'high res and cap'}
    for corner in CORNERS:
        p1db_in, low, high = fine[corner]
        lines.append(f'| {corner} | {corners_text[corner]} | {passives[corner]} | '
                     f'{p1db_in:.2f} dBm | {low:g} to {high:g} dBm |')

    lines += ['', '## 2. 1 dB compression point', '',
              'The 1 dB point is interpolated between levels on the gain at -20 dBm. '
              'The drive bench\'s own 1 dB point, from its 1 dB steps, was run at the '
              'same revision and is set beside it.', '',
              '| Figure | ' + ' | '.join(CORNERS) + ' |',
              '|---|' + '---|' * len(CORNERS)]
    rows = [
        ('Small-signal gain at -20 dBm (dB)', lambda c: f'{curves[c]["p1db"]["small_gain"]:.2f}'),
        ('Gain phase at -20 dBm (deg)', lambda c: f'{curves[c]["p1db"]["phase"]:.2f}'),
        ('Input P1dB, available (dBm)', lambda c: f'{curves[c]["p1db"]["input"]:.2f}'),
        ('Output P1dB (dBm)', lambda c: f'{curves[c]["p1db"]["output"]:.2f}'),
        ('Output P1dB, drive bench (dBm)', lambda c: f'{drive[c]["p1db_out_dbm"]:.2f}'),
        ('Gain at P1dB (dB)', lambda c: f'{curves[c]["p1db"]["gain"]:.2f}'),
        ('PAE at P1dB (%)', lambda c: f'{curves[c]["p1db"]["pae"]:.1f}'),
        ('PAE at P1dB, drive bench (%)', lambda c: f'{drive[c]["pae_pct"]:.1f}'),
        ('AM-PM at P1dB (deg)', lambda c: f'{curves[c]["p1db"]["ampm"]:+.2f}'),
        ('Supply current at -20 dBm (mA)', lambda c: f'{curves[c]["p1db"]["idle"]:.2f}'),
        ('Supply current at P1dB (mA)', lambda c: f'{curves[c]["p1db"]["idd"]:.2f}'),
        ('Largest supply current (mA)',
         lambda c: f'{curves[c]["p1db"]["peak_idd"]:.2f} at '
                   f'{curves[c]["p1db"]["peak_idd_at"]:g} dBm'),
    ]
    for title, cell in rows:
        lines.append(f'| {title} | ' + ' | '.join(cell(c) for c in CORNERS) + ' |')
    if missed:
        lines += ['', 'The drive bench missed these rows:', '']
        lines += [f'- {row}' for row in missed]

    for number, corner in enumerate(CORNERS, start=3):
        table = curves[corner]
        lines += ['', f'## {number}. Levels at {corner}', '',
                  f'Each level at {corner} ({corners_text[corner]}) gave these figures.', '',
                  '| Available dBm | Output dBm | Gain dB | AM-PM deg | PAE % | '
                  'Supply mA | Peak drain V |',
                  '|---|---|---|---|---|---|---|']
        for k, level in enumerate(table['level']):
            lines.append(f'| {level:g} | {table["pout_dbm"][k]:.3f} | '
                         f'{table["gain_db"][k]:.3f} | {table["ampm_deg"][k]:+.2f} | '
                         f'{table["pae_pct"][k]:.2f} | {table["idd_ma"][k]:.2f} | '
                         f'{table["peak_drain_v"][k]:.3f} |')
    RESULTS.write_text('\n'.join(lines) + '\n')


# ---------------------------------------------------------------- main

def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    os.chdir(ROOT)
    start = time.monotonic()
    rev = revision('netlist', 'benches', 'layout', 'pipadrive', 'signoff')
    if BUILD.exists():
        shutil.rmtree(BUILD)

    try:
        found, missed = signoff('drive', CORNERS, BUILD / 'drive', min(jobs, len(CORNERS)),
                                allowed=(0, 1))
        missed = [row for row in missed if ', missed' in row]
        drive = {}
        for corner in CORNERS:
            figures = found.get((corner, None), {})
            if any(name not in figures for name in DRIVE_FIGURES):
                raise SweepError(f'drive at {corner} printed no 1 dB point')
            drive[corner] = figures

        results = sweep_levels(CORNERS, COARSE, BUILD / 'coarse', jobs)
        fine = {}
        for corner in CORNERS:
            p1db_in = curve(results, corner)['p1db']['input']
            levels = fine_levels(p1db_in, COARSE)
            results.update(sweep_levels([corner], levels, BUILD / f'fine_{corner}', jobs))
            fine[corner] = (p1db_in, levels[0], levels[-1])

        runs = netlists()
        if runs != len(results):
            raise SweepError(f'{len(results)} levels were run, {runs} netlists found')
        curves = {corner: curve(results, corner) for corner in CORNERS}
        corners_text = {corner: conditions(corner) for corner in CORNERS}
    except (SweepError, MeasurementError) as error:
        sys.exit(f'sweep: {error}')

    minutes = (time.monotonic() - start) / 60
    report(curves, drive, corners_text, fine, rev, minutes, runs, jobs, missed)
    title = 'Level sweep at 900 MHz, 50 ohm source, leaves extracted (C-only)'
    footnote = (f'benches/sweep.py at revision {rev}, bench sweep at '
                f'{" and ".join(CORNERS)}, {runs} runs')
    path = plots.draw_sweep(curves, title, footnote, PICTURE)
    size = path.stat().st_size / 1e3
    print(RESULTS.read_text())
    print(f'{path.relative_to(ROOT)}  {size:.1f} kB, {minutes:.1f} minutes')
    if size > 400:
        sys.exit(f'sweep: {path} is {size:.0f} kB, over 400 kB')


if __name__ == '__main__':
    main()
