#!/usr/bin/env python3
# ------------------------------------------------------------------
# gmid.py  gm/ID, fT and VA tables from gmid.spice
# ------------------------------------------------------------------
"""Run sizing/gmid.spice at tt and print the sizing tables.

Usage: python3 sizing/gmid.py [MODEL_HEADER]

MODEL_HEADER is a SPICE file that includes the kit's models at one
corner. Without it the tt models are included from $PDK_ROOT, as the
kit's own '.lib sky130.lib.spice tt' would. Outputs go to a temporary
folder that is removed afterwards.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from match import model_files

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, 'gmid.spice')

VDD = 3.3
FINGERS_CELL = 25
FINGERS_REPLICA = 5
FINGER_W = 5.0
CELL_ID = 3.0e-3
RS_CELL = 8.0
RG_CELL = 50.0 + 1.6             # ballast plus estimated finger poly
AV_BUDGET = 11.0
F_RF = 900e6

TT_FILES = model_files('tt')


def fail(message):
    print('gmid.py: ' + message, file=sys.stderr)
    sys.exit(1)


def combined_dir():
    root = os.environ.get('PDK_ROOT')
    if not root:
        fail('PDK_ROOT is not set and no model header was given')
    return os.path.join(root, 'sky130A', 'libs.tech', 'combined')


def tt_header():
    base = combined_dir()
    lines = ['* tt models', '.param MC_MM_SWITCH=0', '.param MC_PR_SWITCH=0',
             '.param corner_factor=1', '.param process_mc_factor=1', '.param mismatch_factor=1']
    for name in TT_FILES:
        path = os.path.join(base, name)
        if not os.path.exists(path):
            fail('missing model file ' + path)
        lines.append('.include ' + path)
    return '\n'.join(lines) + '\n'


def native_min_length():
    """Smallest lmin over the native device's bins, in um."""
    path = os.path.join(combined_dir(), 'continuous', 'models_fet.spice')
    text = open(path).read()
    lmins = [float(m) for m in re.findall(r'\.model\s+nhvnative_model\.\d+\s+nmos\s*\n\+[^\n]*lmin\s*=\s*([0-9.eE+-]+)', text)]
    if not lmins:
        fail('no native model bins found in ' + path)
    return min(lmins) * 1e6


# ------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------
def simulate(header_text, workdir):
    open(os.path.join(workdir, 'models.spice'), 'w').write(header_text)
    shutil.copy(DECK, os.path.join(workdir, 'gmid.spice'))
    result = subprocess.run(['ngspice', '-b', 'gmid.spice'], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        fail(f'ngspice exited with {result.returncode}\n{log[-2000:]}')
    bad = [line for line in log.splitlines()
           if re.search(r'\berror\b|fatal|no such vector|aborted', line, re.IGNORECASE)]
    if bad:
        fail('ngspice reported errors:\n' + '\n'.join(bad[:20]))
    return log


def load_sweep(path, vgs_sign=1.0):
    """ID(VGS, VDS) grid from a nested dc sweep written by wrdata."""
    if not os.path.exists(path):
        fail('missing sweep output ' + os.path.basename(path))
    data = np.loadtxt(path)
    vds, current, vgs = data[:, 0], data[:, 1], data[:, 3]
    n_vds = int(np.argmax(np.diff(vds) < 0)) + 1
    if n_vds < 2 or len(vds) % n_vds:
        fail('unexpected sweep shape in ' + os.path.basename(path))
    shape = (len(vds) // n_vds, n_vds)
    ident = -current.reshape(shape) * vgs_sign
    vgs_axis = vgs_sign * vgs.reshape(shape)[:, 0]
    vds_axis = vgs_sign * vds.reshape(shape)[0, :]
    # pfet magnitudes come out descending; np.interp needs ascending axes
    if vgs_axis[0] > vgs_axis[-1]:
        vgs_axis, ident = vgs_axis[::-1], ident[::-1, :]
    if vds_axis[0] > vds_axis[-1]:
        vds_axis, ident = vds_axis[::-1], ident[:, ::-1]
    return vgs_axis, vds_axis, ident


def parse_cgg(log, tag, columns):
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            rows.append([float(x) for x in parts[1:1 + columns]])
    if not rows:
        fail('no ' + tag + ' lines in the ngspice output')
    return np.array(rows)


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------
def at_vds(sweep, vds_point):
    vgs, vds, ident = sweep
    j = int(np.argmin(abs(vds - vds_point)))
    gds = np.gradient(ident, vds, axis=1)[:, j]
    return vgs, vds[j], ident[:, j], gds


def print_table(title, sweep, vds_point, width, cgg_vgs, cgg, scale=1.0):
    vgs, vds_used, ident, gds = at_vds(sweep, vds_point)
    ident = ident / scale
    gds = gds / scale
    gm = np.gradient(ident, vgs)
    print(f'\n{title}  (VDS {vds_used:.2f} V, W {width:g} um)')
    print(f"  {'VGS V':>6} {'ID/W uA/um':>11} {'gm/ID 1/V':>10} {'fT GHz':>7} {'VA V':>7}")
    for v, c in zip(cgg_vgs, cgg):
        i = float(np.interp(v, vgs, ident))
        if i < 1e-9:
            continue
        g = float(np.interp(v, vgs, gm))
        o = float(np.interp(v, vgs, gds))
        ft = g / (2 * math.pi * c / scale) / 1e9
        va = i / o if o > 0 else float('inf')
        print(f'  {v:6.2f} {i / width * 1e6:11.2f} {g / i:10.2f} {ft:7.2f} {va:7.1f}')


def main():
    if len(sys.argv) > 2:
        fail('usage: python3 sizing/gmid.py [MODEL_HEADER]')
    if len(sys.argv) == 2:
        header_path = os.path.abspath(sys.argv[1])
        if not os.path.exists(header_path):
            fail('no such model header ' + header_path)
        header_text = '.include ' + header_path + '\n'
    else:
        header_text = tt_header()

    with tempfile.TemporaryDirectory(prefix='gmid_') as work:
        log = simulate(header_text, work)
        fin = load_sweep(os.path.join(work, 'fin_dc.txt'))
        rep = load_sweep(os.path.join(work, 'rep_dc.txt'))
        nat = load_sweep(os.path.join(work, 'nat_dc.txt'))
        namp = load_sweep(os.path.join(work, 'na_dc.txt'))
        pamp = load_sweep(os.path.join(work, 'pa_dc.txt'), vgs_sign=-1.0)
    cgg = parse_cgg(log, 'CGG', 5)
    cgg_nat = parse_cgg(log, 'CGGNAT', 2)

    print('Sizing tables at tt, 25 C, VDD 3.3 V (gate capacitance from an ac run at 100 MHz)')
    print_table(f'Unit finger, nfet_g5v0d10v5 L 0.5 um, one of {FINGERS_CELL}',
                fin, VDD - 0.15, FINGER_W, cgg[:, 0], cgg[:, 1], scale=FINGERS_CELL)
    print(f'\nNative follower: smallest L in the model bins {native_min_length():.2f} um, L 0.9 um used')
    print_table('Native follower, nfet_05v0_nvt L 0.9 um', nat, 2.0, 10.0, cgg_nat[:, 0], cgg_nat[:, 1])
    print_table('Error amplifier, nfet_g5v0d10v5 L 2 um', namp, 1.5, 10.0, cgg[:, 0], cgg[:, 2])
    print_table('Error amplifier, pfet_g5v0d10v5 L 2 um (|VGS|, |VDS|)', pamp, 1.5, 10.0, cgg[:, 0], cgg[:, 3])

    # bias point of the unit cell
    vgs, _, i_fin, _ = at_vds(fin, VDD - 0.15)
    i_finger = i_fin / FINGERS_CELL
    target = CELL_ID / FINGERS_CELL
    vgs_bias = float(np.interp(target, i_finger, vgs))
    gm_cell = float(np.interp(vgs_bias, vgs, np.gradient(i_fin, vgs)))
    cgg_f = float(np.interp(vgs_bias, cgg[:, 0], cgg[:, 1])) / FINGERS_CELL
    cgd_f = float(np.interp(vgs_bias, cgg[:, 0], cgg[:, 4])) / FINGERS_CELL
    cgs_f = cgg_f - cgd_f
    gmrs = gm_cell * RS_CELL
    print(f'\nUnit cell at {CELL_ID * 1e3:.1f} mA: VGS {vgs_bias:.3f} V, gm {gm_cell * 1e3:.1f} mS, '
          f'gm/ID {gm_cell / CELL_ID:.2f}, gm Rs {gmrs:.3f}')
    print(f'  per finger Cgs {cgs_f * 1e15:.2f} fF, Cgd {cgd_f * 1e15:.2f} fF')
    for av in (AV_BUDGET, 5.3):
        ceff = FINGERS_CELL * (cgs_f / (1 + gmrs) + cgd_f * (1 + av))
        product = 2 * math.pi * F_RF * RG_CELL * ceff
        print(f'  Av {av:4.1f}: Ceff {ceff * 1e12:.3f} pF, w (Rg + Rfinger) Ceff {product:.3f}')

    # replica against array, same VGS
    rvgs, _, i_rep, _ = at_vds(rep, VDD - 0.3)
    i_rep_finger = float(np.interp(vgs_bias, rvgs, i_rep)) / FINGERS_REPLICA
    i_arr_finger = float(np.interp(vgs_bias, vgs, i_finger))
    ratio_error = (i_arr_finger / i_rep_finger - 1) * 100
    print(f'\nReplica finger at {VDD - 0.3:.2f} V: {i_rep_finger * 1e6:.2f} uA; '
          f'array finger at {VDD - 0.15:.2f} V: {i_arr_finger * 1e6:.2f} uA')
    print(f'ratio_error_pct {ratio_error:.3f}')


if __name__ == '__main__':
    main()
