#!/usr/bin/env python3
# ------------------------------------------------------------------
# iq_groups.py  Iq mismatch contributors, one device group at a time
# ------------------------------------------------------------------
"""Run the mismatch bench with only one group of devices mismatched and
write the Iq spread of each group to doc/iq_contributors.md.

Usage: python3 benches/iq_groups.py [SAMPLES] [JOBS] [CORNER]

The kit scales every mismatch draw by 1/sqrt(w l mult), and mult does
nothing else in the kit's subcircuits, so a device is taken out of the
draw by giving it mult=1e12. Each group gets copies of the leaf netlists
under build/iq_groups/ with every other device so marked, and a copy of
signoff/pipadrive.toml that simulates those copies. pa_core is the C-only
extraction that signoff writes, run there as a netlist of its own.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from crossings import revision

ROOT = Path(__file__).resolve().parent.parent
SOURCE = Path('signoff/pipadrive.toml')
CORE_CONFIG = Path('signoff/pipadrive_core.toml')
EXTRACTED = Path('build/extracted/pa_core.spice')
BUILD = Path('build/iq_groups')
RESULTS = Path('doc/iq_contributors.md')
SCHEMATICS = ['pa_input', 'pa_bias', 'pa_enable', 'pa_feedback']
OFF = 'mult=1e12'

# ---------------------------------------------------------------- groups
# Each group names (cell, instance pattern) pairs. In the extracted core,
# devices are sorted by the nets they touch.

GROUPS = [
    ('replica',      'replica transistor',
     [('pa_core', 'replica_fet')]),
    ('replica_rs',   'replica Rs and Rg',
     [('pa_core', 'replica_rs'), ('pa_core', 'replica_rg')]),
    ('ratio',        'ratio string (RD and Rref)',
     [('pa_bias', r'xrref\d+|xrd')]),
    ('input_pair',   'input pair',
     [('pa_bias', r'xmin|xmip')]),
    ('degeneration', 'input pair degeneration',
     [('pa_bias', r'xrdegn\d+|xrdegp\d+')]),
    ('load_pair',    'load pair',
     [('pa_bias', r'xmloadm|xmloado')]),
    ('second_stage', 'second stage and park device',
     [('pa_bias', r'xmout|xmpark')]),
    ('compensation', 'compensation branch',
     [('pa_bias', r'xcc|xrz|xmcg|xmcs|xmcgm|xmcsm')]),
    ('bias',         'bias diode, tail and sinks',
     [('pa_bias', r'xrbias\d+|xmbias|xmtail|xmsink|xmfsink|xrgate\d+|xcgate')]),
    ('isolation',    'IREF common gate',
     [('pa_bias', r'xmiso')]),
    ('follower',     'follower, Cdec and Rfeed',
     [('pa_bias', r'xmfol|xcdec|xrfeed')]),
    ('enable',       'enable block',
     [('pa_enable', r'x\w+')]),
    ('unit_fets',    'unit-cell transistors',
     [('pa_core', 'unit_fet')]),
    ('unit_rs',      'unit-cell Rs and Rg',
     [('pa_core', 'unit_rs'), ('pa_core', 'unit_rg')]),
]
EVERYTHING = ('all', 'every device', None)

ROW = re.compile(r'^row iq_mismatch_sigma, \w+[^:]*: ([0-9.eE+-]+) ')
DEVICE = re.compile(r'^(x\S*)\s', re.IGNORECASE)


def core_kind(line):
    """Group of one device line of the extracted core."""
    fields = line.split()
    model = next(field for field in fields if field.startswith('sky130_fd_pr__'))
    nets = fields[1:fields.index(model)]
    if 'nfet' in model:
        if set(nets) == {'VSS'}:
            return 'dummy'
        return 'replica_fet' if 'RDRAIN' in nets else 'unit_fet'
    if 'res_generic_po' in model:
        return 'replica_rs' if 'rs' in nets else 'unit_rs'
    if 'res_high_po' in model:
        return 'replica_rg' if 'VBIAS' in nets else 'unit_rg'
    raise SystemExit(f'iq_groups: extracted device of unknown group: {line.strip()}')


def switched(line, keep):
    # a SPICE comment starts at '$', so the marker goes ahead of it
    if keep:
        return line
    body, mark, comment = line.partition(' $')
    return f'{body.rstrip()} {OFF}' + (f' {mark.strip()}{comment}' if mark else '')


def write_netlists(folder, members):
    folder.mkdir(parents=True, exist_ok=True)
    patterns = {}
    for cell, pattern in members or []:
        patterns.setdefault(cell, []).append(pattern)

    lines = []
    for line in EXTRACTED.read_text().splitlines():
        if DEVICE.match(line) and 'sky130_fd_pr__' in line:
            kind = core_kind(line)
            keep = members is None or kind in patterns.get('pa_core', [])
            line = switched(line, keep)
        lines.append(line)
    (folder / 'pa_core.spice').write_text('\n'.join(lines) + '\n')

    for cell in SCHEMATICS:
        chosen = re.compile('|'.join(f'(?:{p})' for p in patterns.get(cell, [])) or r'(?!)',
                            re.IGNORECASE)
        lines = []
        for line in Path(f'netlist/{cell}.spice').read_text().splitlines():
            match = DEVICE.match(line)
            if match and 'sky130_fd_pr__' in line:
                keep = members is None or chosen.fullmatch(match.group(1))
                line = switched(line, keep)
            lines.append(line)
        (folder / f'{cell}.spice').write_text('\n'.join(lines) + '\n')


def write_config(folder, name):
    text = SOURCE.read_text()
    text = re.sub(r'^schematic\s*=.*$', f'schematic = "{folder}/{{cell}}.spice"',
                  text, count=1, flags=re.MULTILINE)
    text, count = re.subn(r'\[\[cell\]\]\nname\s*=\s*"pa_core"\n(?:\w+\s*=.*\n)*', '', text)
    if count != 1:
        raise SystemExit(f'iq_groups: no pa_core cell entry in {SOURCE}')
    config = folder / f'{name}.toml'
    config.write_text(f'# Written by benches/iq_groups.py from {SOURCE}; do not edit.\n'
                      f'name = "iq_{name}"\n' + text)
    return config


def simulate(config, out, samples, corner, extra=()):
    run = subprocess.run(['signoff', 'sim', str(config), 'iq_mc', '--corner', corner,
                          '--samples', str(samples), '-j', '1', '--out', str(out), *extra],
                         capture_output=True, text=True)
    currents = []
    for index in range(1, samples + 1):
        log = out / 'spec' / 'iq_mc' / f'{corner}_sample_{index}' / 'post.log'
        found = re.search(r'^iq_ma = ([0-9.eE+-]+)$', log.read_text() if log.exists() else '',
                          re.MULTILINE)
        if not found:
            raise SystemExit(f'iq_groups: {out}: sample {index} printed no iq_ma')
        currents.append(float(found.group(1)))
    rows = [ROW.match(line) for line in run.stdout.splitlines()]
    figure = next((float(row.group(1)) for row in rows if row), None)
    if figure is None:
        raise SystemExit(f'iq_groups: {out}: no iq_mismatch_sigma row in the output')
    return figure, float(np.mean(currents))


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 30
    jobs = int(sys.argv[2]) if len(sys.argv) > 2 else 3
    corner = sys.argv[3] if len(sys.argv) > 3 else 'tt'
    os.chdir(ROOT)

    # extracted core
    extract = subprocess.run(['signoff', 'extract', str(CORE_CONFIG), 'pa_core'],
                             capture_output=True, text=True)
    if extract.returncode != 0 or not EXTRACTED.exists():
        raise SystemExit('iq_groups: extraction failed: ' + extract.stdout + extract.stderr)

    # one configuration a group
    jobs_list = []
    for name, label, members in GROUPS + [EVERYTHING]:
        folder = BUILD / name
        write_netlists(folder, members)
        jobs_list.append((name, label, write_config(folder, name), folder / 'run', ()))
    jobs_list.append(('schematic', 'every device, pa_core from its schematic', SOURCE,
                      BUILD / 'schematic', ('--schematic',)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(name, label, pool.submit(simulate, config, out, samples, corner, extra))
                   for name, label, config, out, extra in jobs_list]
        results = [(name, label, *future.result()) for name, label, future in futures]

    alone = [figure for name, _, figure, _ in results if name not in ('all', 'schematic')]
    source = revision('netlist', 'benches', 'layout')
    lines = [f'Generated by benches/iq_groups.py at revision {source}; do not edit.', '',
             '# Iq mismatch contributors', '',
             f'Each run is the iq_mc bench at {corner} with {samples} fixed-seed samples, '
             'with only the named group of devices mismatched. pa_core is its C-only '
             'extraction and every other block its schematic, except in the last row. '
             'Sigma/mean is the figure that signoff prints for the iq_mismatch_sigma row.', '',
             '| Group | Mismatched devices | Iq mean mA | Iq sigma/mean |',
             '|---|---|---|---|']
    for name, label, figure, mean in results:
        if name in ('all', 'schematic'):
            continue
        lines.append(f'| {name} | {label} | {mean:.3f} | {figure:.4f} |')
    total = float(np.sqrt(np.sum(np.square(alone))))
    lines.append(f'| root sum of squares | | | {total:.4f} |')
    for name, label, figure, mean in results:
        if name in ('all', 'schematic'):
            lines.append(f'| {name} | {label} | {mean:.3f} | {figure:.4f} |')
    RESULTS.write_text('\n'.join(lines) + '\n')
    print(RESULTS.read_text())


if __name__ == '__main__':
    main()
