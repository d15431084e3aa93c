#!/usr/bin/env python3
# ------------------------------------------------------------------
# match.py  Board match and stability from die S-parameters
# ------------------------------------------------------------------
"""Simulate the die as a two-port at each corner, then embed it in the
board networks of benches/board.spice by ABCD matrices.

Usage: python3 sizing/match.py [CORNER ...]

The die is netlist/pipadrive.spice with its DC feed through an ideal
choke, so the board can be varied without another simulation. The
printed figures are those of benches/sparam.sp (Q 20) and
benches/sparam_q100.sp (Q 100), which remain the reference.
"""
import os
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from pipadrive import measure, rawfile  # noqa: E402

Z0 = 50.0
F0 = 900e6
F_Q = 900e6
Q_CAP = 50.0
BAND = (860e6, 960e6)
WIDE = (10e6, 6e9)
CELLS = ['pa_core', 'pa_bias', 'pa_feedback', 'pa_enable', 'pipadrive']

# ---------------------------------------------------------------- board
# Values as in benches/board.spice. Capacitors carry Q 50 and inductors
# the Q given to each evaluation.

BOARD = {
    'c_in_shunt':  4.75e-12,
    'l_in_series': 11.0e-9,
    'l_choke':     7.00e-9,
    'c_out_series': 470e-12,
    'l_out_series': 0.0,
    'c_out_shunt':  0.0,
}


# ---------------------------------------------------------------- corners

def limits_corners():
    path = os.path.join(ROOT, 'signoff', 'pipadrive.limits.toml')
    with open(path, 'rb') as handle:
        return {corner['name']: corner for corner in tomllib.load(handle)['corner']}


def model_header(corner):
    base = os.path.join(os.environ['PDK_ROOT'], 'sky130A', 'libs.tech', 'combined')
    process = corner['process']
    res = corner.get('res', 'typical')
    cap = corner.get('cap', 'typical')
    res_parameters = {'typical': 'nom'}.get(res, res)
    cap_parameters = {'typical': 'nom'}.get(cap, cap)
    files = [
        f'continuous/parameters_fet_{process}.spice',
        f'continuous/parameters_res_{res_parameters}.spice',
        f'continuous/parameters_cap_{cap_parameters}.spice',
        'continuous/models_global.spice',
        'continuous/models_fet.spice',
        'continuous/models_bjt.spice',
        'continuous/models_diodes.spice',
        'continuous/models_resistors.spice',
        'continuous/models_capacitors.spice',
        f'corners/{process}.spice',
        f'corners/{process}/specialized_cells.spice',
        f'rescap/res_{res}__cap_{cap}.spice',
        f'rescap/res_{res}__cap_{cap}__lin.spice',
    ]
    lines = ['.param MC_MM_SWITCH=0', '.param MC_PR_SWITCH=0', '.param corner_factor=1',
             '.param process_mc_factor=1', '.param mismatch_factor=1']
    lines += ['.include ' + os.path.join(base, name) for name in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f'.param {key}={value}' for key, value in corner.get('params', {}).items()]
    return '\n'.join(lines)


# ---------------------------------------------------------------- die

DIE_DECK = """die two-port
{header}
{cells}

vsup    vdd     0       {{vdd}}
vfeed   vddb    0       {{vdd}}
ven     ensrc   0       {{vlogic}}
ren     ensrc   en      50
iiref   iref    0       50u
riref   iref    0       20meg
ciref   iref    0       1p

* ideal feed, with the Q-20 choke's DC loss
lfeed   vddb    feed    1
rfeed   feed    drain   2.0
cblock  drain   p2      1

vport1  p1      0       dc 0 ac 1 portnum 1 z0 50
vport2  p2      0       dc 0 ac 1 portnum 2 z0 50
xdut    vdd     0       p1      drain   iref en pipadrive

.control
sp dec 100 10meg 6g
write die_wide.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 101 860meg 960meg
write die_band.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


def die_sparameters(corner, netlist=os.path.join(ROOT, 'netlist')):
    """Frequency and the 2x2 S matrices of the die, wide sweep then band."""
    cells = '\n'.join(f'.include {os.path.join(netlist, name)}.spice' for name in CELLS)
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, 'die.sp')
        # the kit's binned native device needs the HSPICE-compatible mode that signoff sets
        with open(os.path.join(folder, '.spiceinit'), 'w') as handle:
            handle.write('set ngbehavior=hsa\nset num_threads=1\n')
        with open(deck, 'w') as handle:
            handle.write(DIE_DECK.format(header=model_header(corner), cells=cells))
        run = subprocess.run(['ngspice', '-b', deck], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed at {corner['name']}:\n{run.stdout[-2000:]}")
        sweeps = []
        for name in ('die_wide.raw', 'die_band.raw'):
            plot = rawfile.read_raw(os.path.join(folder, name))[0]
            frequency = np.real(rawfile.vector(plot, 'frequency'))
            s = np.empty((frequency.size, 2, 2), dtype=complex)
            for a in range(2):
                for b in range(2):
                    key = f's_{a + 1}_{b + 1}'
                    if key not in plot.vectors:
                        key = f'v({key})'
                    s[:, a, b] = rawfile.vector(plot, key)
            sweeps.append((frequency, s))
    return sweeps


# ---------------------------------------------------------------- two-port algebra

def s_to_abcd(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    t = np.empty_like(s)
    t[:, 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    t[:, 0, 1] = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    t[:, 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    t[:, 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return t


def abcd_to_s(t):
    a, b, c, d = t[:, 0, 0], t[:, 0, 1], t[:, 1, 0], t[:, 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s = np.empty_like(t)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def series(z):
    t = np.zeros((z.size, 2, 2), dtype=complex)
    t[:, 0, 0] = t[:, 1, 1] = 1
    t[:, 0, 1] = z
    return t


def shunt(y):
    t = np.zeros((y.size, 2, 2), dtype=complex)
    t[:, 0, 0] = t[:, 1, 1] = 1
    t[:, 1, 0] = y
    return t


def inductor(frequency, inductance, q):
    return 2j * np.pi * frequency * inductance + 2 * np.pi * F_Q * inductance / q


def capacitor(frequency, capacitance):
    return 1 / (2j * np.pi * frequency * capacitance) + 1 / (2 * np.pi * F_Q * capacitance * Q_CAP)


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


# ---------------------------------------------------------------- embedding

def embed(frequency, s_die, board, q, extra=None):
    """S-parameters of board input, die, board output. extra adds ideal
    on-die trial elements: r_in (series at RFIN), r_drain and c_drain
    (shunt RC across the drain)."""
    extra = extra or {}
    n = frequency.size
    ones = np.ones(n, dtype=complex)
    stages = [shunt(1 / capacitor(frequency, board['c_in_shunt'])),
              series(inductor(frequency, board['l_in_series'], q))]
    if extra.get('r_in'):
        stages.append(series(extra['r_in'] * ones))
    stages.append(s_to_abcd(s_die))
    if extra.get('r_drain'):
        z = extra['r_drain'] * ones
        if extra.get('c_drain'):
            z = z + 1 / (2j * np.pi * frequency * extra['c_drain'])
        stages.append(shunt(1 / z))
    stages.append(shunt(1 / inductor(frequency, board['l_choke'], q)))
    stages.append(series(capacitor(frequency, board['c_out_series'])))
    if board.get('l_out_series'):
        stages.append(series(inductor(frequency, board['l_out_series'], q)))
    if board.get('c_out_shunt'):
        stages.append(shunt(1 / capacitor(frequency, board['c_out_shunt'])))
    return abcd_to_s(cascade(*stages))


def figures(die, board, q, extra=None):
    (f_wide, s_wide), (f_band, s_band) = die
    wide = embed(f_wide, s_wide, board, q, extra)
    band = embed(f_band, s_band, board, q, extra)
    k, delta = measure.rollett(wide[:, 0, 0], wide[:, 0, 1], wide[:, 1, 0], wide[:, 1, 1])
    inside = (f_wide >= WIDE[0] * 0.999) & (f_wide <= WIDE[1] * 1.001)
    s21_db = np.interp(F0, f_band, 20 * np.log10(np.abs(band[:, 1, 0])))
    s11_db = 20 * np.log10(np.abs(band[:, 0, 0]))
    worst_k = np.argmin(np.where(inside, k, np.inf))
    return {'s21_db': s21_db, 's11_worst_db': s11_db.max(), 'k_min': k[worst_k],
            'k_min_mhz': f_wide[worst_k] / 1e6, 'delta_max': delta[inside].max()}


def die_stability(die):
    """K of the die alone, at 900 MHz and its least over the sweep."""
    (f_wide, s_wide), _ = die
    k, _ = measure.rollett(s_wide[:, 0, 0], s_wide[:, 0, 1], s_wide[:, 1, 0], s_wide[:, 1, 1])
    return np.interp(F0, f_wide, k), k.min(), f_wide[np.argmin(k)] / 1e6


# ---------------------------------------------------------------- report

def main(names):
    corners = limits_corners()
    names = names or list(corners)
    print(f"{'corner':10s} {'Q':>4s} {'S21 dB':>8s} {'S11 dB':>8s} {'K min':>7s} {'at MHz':>7s} {'delta':>7s}")
    for name in names:
        die = die_sparameters(corners[name])
        for q in (20, 100):
            r = figures(die, BOARD, q)
            print(f"{name:10s} {q:4d} {r['s21_db']:8.3f} {r['s11_worst_db']:8.3f} "
                  f"{r['k_min']:7.4f} {r['k_min_mhz']:7.0f} {r['delta_max']:7.4f}")
        k_f0, k_least, at = die_stability(die)
        print(f"{name:10s}  die alone: K {k_f0:.3f} at 900 MHz, least {k_least:.3f} at {at:.0f} MHz")


if __name__ == '__main__':
    main(sys.argv[1:])
