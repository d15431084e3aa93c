#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  Shortest benches at the crossings of the ranges
# ------------------------------------------------------------------
"""Run the shortest benches at the crossings of the specification's
ranges and write their figures to doc/crossings.md.

Usage: python3 benches/crossings.py [JOBS]

Corners cannot be given on the command line, so a configuration under
build/crossings/ includes signoff/pipadrive.toml and adds the crossing
corners. Each bench runs at each crossing through 'signoff sim', JOBS
(default 2) at a time, and the verdicts are those that signoff prints.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path('build/crossings')
CONFIG = BUILD / 'pipadrive_crossings.toml'
RESULTS = Path('doc/crossings.md')
BENCHES = ['sparam', 'sparam_q100', 'die', 'loop', 'step', 'idle']

# ---------------------------------------------------------------- crossings
# EN is driven from the low end of the logic supply (1.62 V) throughout,
# where its level shifter is weakest.

CROSSINGS = [
    # name             process  vdd   temp  res/cap  what
    ('ss_cold_3v6',    'ss',    3.6,  -40,  'high',  'slow and cold at high supply'),
    ('ff_hot_3v0',     'ff',    3.0,   85,  'low',   'fast and hot at low supply'),
    ('ss_hot_lowrc',   'ss',    3.0,   85,  'low',   'slow transistors, low passives'),
    ('ss_cold_lowrc',  'ss',    3.0,  -40,  'low',   'slow transistors, low passives'),
    ('ff_cold_highrc', 'ff',    3.6,  -40,  'high',  'fast transistors, high passives'),
    ('ff_hot_highrc',  'ff',    3.6,   85,  'high',  'fast transistors, high passives'),
]
VLOGIC = 1.62

COLUMNS = [
    ('sparam', 's21_db', 'S21 dB'),
    ('sparam', 's11_worst_db', 'S11 dB'),
    ('sparam', 'k_min', 'K'),
    ('sparam', 'delta_max', 'abs(delta)'),
    ('sparam_q100', 'k_min', 'K Q100'),
    ('sparam_q100', 'delta_max', 'abs(delta) Q100'),
    ('die', 'k_min', 'die K'),
    ('loop', 'pm_deg', 'PM deg'),
    ('step', 'settle_ns', 'settle ns'),
    ('idle', 'idd_ma', 'IDD mA'),
]

FIGURES = re.compile(r'^(\w+) (\w+): (.*)$')
ROW = re.compile(r'^row (\w+), (met|missed)')
NETLISTS = re.compile(r'^Not a sign-off\. (.*?); runs in')


def write_config():
    lines = ['include = "signoff/pipadrive.toml"', 'name    = "pipadrive_crossings"', '']
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ['[[corner]]',
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f'vdd     = {vdd}',
                  f'temp    = {temp}',
                  f'res     = "{passives}"',
                  f'cap     = "{passives}"',
                  f'params  = {{ vlogic = {VLOGIC} }}', '']
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text('\n'.join(lines))


def read_run(text, benches, corners):
    """Figures by (bench, corner, name), row lines and netlists of a run."""
    figures, rows, netlists = {}, [], None
    for line in text.splitlines():
        match = NETLISTS.match(line)
        if match:
            netlists = match.group(1)
        match = FIGURES.match(line)
        if match and match.group(1) in benches and match.group(2) in corners:
            # signoff shortens a long line of figures with "and N more"
            shown = re.sub(r' and \d+ more$', '', match.group(3))
            for item in shown.split(','):
                key, value = item.strip().split('=')
                figures[(match.group(1), match.group(2), key)] = float(value)
        if ROW.match(line):
            rows.append(line.strip())
    return figures, rows, netlists


def swept_sim(config, bench, corners, sweeps, jobs, out):
    """One 'signoff sim' of a bench over corners and swept parameters.

    Returns the netlist line that signoff printed and the failures of the
    call itself, as lines for a report.
    """
    command = ['signoff', 'sim', config, bench, '--corner', ','.join(corners)]
    for name, values in sweeps.items():
        command += ['--at', f'{name}=' + ','.join(str(value) for value in values)]
    run = subprocess.run(command + ['-j', str(jobs), '--out', str(out)],
                         capture_output=True, text=True)
    netlists = next((line for line in run.stdout.splitlines()
                     if line.startswith('Not a sign-off.')), 'netlists not reported')
    errors = []
    if run.returncode != 0:
        tail = (run.stdout + run.stderr).strip().splitlines()[-3:]
        errors.append(f'signoff sim exited {run.returncode}: ' + ' / '.join(tail))
    return netlists, errors


def read_posts(out, bench, corner, params):
    """Figures that the post script printed for one run of a swept 'signoff sim'.

    signoff names each run's folder after its corner and its swept
    parameters in alphabetical order (tt_phase_0.0_vswr_6.0).
    """
    name = corner + ''.join(f'_{key}_{float(value)}' for key, value in sorted(params.items()))
    log = Path(out) / 'spec' / bench / name / 'post.log'
    if not log.exists():
        return None
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r'^(\w+) = (\S+)$', line.strip())
        if not match:
            if line.strip():
                raise ValueError(f'{log}: unparsed line {line.strip()!r}')
            continue
        figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(job):
    bench, corner = job
    out = BUILD / f'{bench}.{corner}'
    run = subprocess.run(['signoff', 'sim', str(CONFIG), bench, '--corner', corner,
                          '--out', str(out), '-j', '1'],
                         capture_output=True, text=True)
    found, rows, netlists = read_run(run.stdout, [bench], [corner])
    figures = {key: value for (_, _, key), value in found.items()}
    error = None
    if run.returncode != 0 or not figures:
        tail = (run.stdout + run.stderr).strip().splitlines()[-3:]
        error = f'{bench} at {corner} did not run: ' + ' / '.join(tail)
    return bench, corner, figures, rows, error, netlists


def revision(*folders):
    """Short revision, marked where a folder that the run reads has changed."""
    head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'],
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(['git', 'status', '--porcelain', '--',
                            *(folders or ('netlist', 'benches'))],
                           capture_output=True, text=True).stdout.strip()
    return head + (' with uncommitted changes' if dirty else '')


def report(results):
    table = {}
    missed, errors, netlists = [], [], set()
    for bench, corner, figures, rows, error, described in results:
        netlists.add(described or 'netlists not reported')
        table.setdefault(corner, {})[bench] = figures
        missed += [row for row in rows if ', missed' in row]
        if error:
            errors.append(error)

    # signoff names the blocks simulated from their schematics; the rest are extracted
    lines = [f'Generated by benches/crossings.py at revision {revision()}; do not edit. '
             f'Netlists as signoff reported them: {" / ".join(sorted(netlists))}, '
             f'every other block from its extracted layout.', '',
             '# Range crossings', '',
             'The shortest benches were run once at each crossing of the specification\'s '
             'ranges below, with the Q-20 board unless the column says Q100.', '']
    lines += ['| Crossing | Process | VDD | Temp | Res, cap | Case |',
              '|---|---|---|---|---|---|']
    for name, process, vdd, temp, passives, what in CROSSINGS:
        lines.append(f'| {name} | {process} | {vdd} V | {temp} C | {passives} | {what} |')
    lines += ['', 'The figures at each crossing are listed below.', '',
              '| Crossing | ' + ' | '.join(title for _, _, title in COLUMNS) + ' |',
              '|---|' + '---|' * len(COLUMNS)]
    for name, *_ in CROSSINGS:
        cells = []
        for bench, key, _ in COLUMNS:
            value = table.get(name, {}).get(bench, {}).get(key)
            cells.append('not run' if value is None else f'{value:.4g}')
        lines.append(f'| {name} | ' + ' | '.join(cells) + ' |')
    lines += ['', '## Rows missed', '']
    lines += [f'- {row}' for row in missed] or ['None: every row that these benches print was met.']
    if errors:
        lines += ['', '## Runs that failed', ''] + [f'- {error}' for error in errors]
    RESULTS.write_text('\n'.join(lines) + '\n')
    return missed, errors


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    os.chdir(ROOT)
    write_config()
    work = [(bench, name) for name, *_ in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(simulate, work))
    missed, errors = report(results)
    print(RESULTS.read_text())
    if errors:
        sys.exit(1)


if __name__ == '__main__':
    main()
