#!/usr/bin/env python3
# ------------------------------------------------------------------
# match.py  Board match and stability from die S-parameters
# ------------------------------------------------------------------
"""Simulate the die as a two-port at each corner, then embed it in the
board networks of benches/board.spice by ABCD matrices.

Usage: python3 sizing/match.py [--search] [--extracted FOLDER] [CORNER ...]

The die is netlist/pipadrive.spice with its DC feed through an ideal
choke, so the board can be varied without another simulation. The
printed figures are those of benches/sparam.sp (Q 20) and
benches/sparam_q100.sp (Q 100), which remain the reference. --search
steps the board values around BOARD and keeps the set with the best
worst-case S21 that holds S11, K and |delta| at every corner given.
--extracted takes every leaf that has a netlist in FOLDER from there, such
as the extracted ones that `signoff extract signoff/pipadrive.toml` writes
to build/extracted/; the board was set on those.
"""
import itertools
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
WIDE = (10e6, 6e9)
CELLS = ['pa_core', 'pa_input', 'pa_bias', 'pa_feedback', 'pa_enable', 'pipadrive']

# ---------------------------------------------------------------- board
# Values as in benches/board.spice. Capacitors carry Q 50 and inductors
# the Q given to each evaluation.

BOARD = {
    'c_in_series':  470e-12,
    'l_in_shunt':   5.0e-9,
    'l_choke':      8.0e-9,
    'c_out_series': 470e-12,
}

# search steps and the margins it must keep
STEPS = {'l_in_shunt': 0.25e-9, 'l_choke': 0.5e-9}
S11_MAX = -11.5
K_MIN = 1.05


# ---------------------------------------------------------------- corners

def limits_corners():
    path = os.path.join(ROOT, 'signoff', 'pipadrive.limits.toml')
    with open(path, 'rb') as handle:
        return {corner['name']: corner for corner in tomllib.load(handle)['corner']}


def model_files(process, res='typical', cap='typical'):
    """The kit's combined model files for one process, res and cap corner."""
    res_parameters = {'typical': 'nom'}.get(res, res)
    cap_parameters = {'typical': 'nom'}.get(cap, cap)
    return [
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


def model_header(corner):
    base = os.path.join(os.environ['PDK_ROOT'], 'sky130A', 'libs.tech', 'combined')
    files = model_files(corner['process'], corner.get('res', 'typical'), corner.get('cap', 'typical'))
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


def die_sparameters(corner, netlist=os.path.join(ROOT, 'netlist'), extracted=None):
    """Frequency and the 2x2 S matrices of the die, wide sweep then band."""
    paths = {name: os.path.join(netlist, name + '.spice') for name in CELLS}
    if extracted:
        for name in CELLS:
            path = os.path.join(os.path.abspath(extracted), name + '.spice')
            if os.path.exists(path):
                paths[name] = path
    cells = '\n'.join(f'.include {paths[name]}' for name in CELLS)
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
# Port 1, series C, shunt L at RFIN, die, shunt choke to AC ground,
# series C, port 2. The choke's VDD end is an AC ground.

def board_in(frequency, board, q):
    return [series(capacitor(frequency, board['c_in_series'])),
            shunt(1 / inductor(frequency, board['l_in_shunt'], q))]


def embed(frequency, s_die, board, q):
    stages = [*board_in(frequency, board, q),
              s_to_abcd(s_die),
              shunt(1 / inductor(frequency, board['l_choke'], q)),
              series(capacitor(frequency, board['c_out_series']))]
    return abcd_to_s(cascade(*stages))


def rollett(s):
    return measure.rollett(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])


def figures(die, board, q):
    (f_wide, s_wide), (f_band, s_band) = die
    wide = embed(f_wide, s_wide, board, q)
    band = embed(f_band, s_band, board, q)
    k, delta = rollett(wide)
    inside = (f_wide >= WIDE[0] * 0.999) & (f_wide <= WIDE[1] * 1.001)
    worst_k = np.argmin(np.where(inside, k, np.inf))
    return {'s21_db': np.interp(F0, f_band, 20 * np.log10(np.abs(band[:, 1, 0]))),
            's11_worst_db': (20 * np.log10(np.abs(band[:, 0, 0]))).max(),
            'k_min': k[worst_k],
            'k_min_mhz': f_wide[worst_k] / 1e6,
            'delta_max': delta[inside].max()}


# ---------------------------------------------------------------- die alone

def die_stability(die):
    """K of the die alone at 900 MHz, and its least from 100 MHz up."""
    (f_wide, s_wide), _ = die
    k, _ = rollett(s_wide)
    above = f_wide >= 100e6
    least = np.argmin(np.where(above, k, np.inf))
    return np.interp(F0, f_wide, k), k[least], f_wide[least] / 1e6


LOW_SPOTS = (10e6, 20e6, 30e6, 50e6, 100e6)


def die_low(die):
    """K and mu of the die alone at the spot frequencies below 100 MHz, and
    the least drain bound there with its frequency."""
    (f_wide, s_wide), _ = die
    low = f_wide <= 100e6 * 1.001
    k, _ = rollett(s_wide)
    mu = measure.edwards_mu(s_wide[:, 0, 0], s_wide[:, 0, 1], s_wide[:, 1, 0], s_wide[:, 1, 1])
    spots = [int(np.argmin(np.abs(f_wide - f))) for f in LOW_SPOTS]
    bound = drain_bound(s_wide[low])
    least = int(np.argmin(bound))
    return k[spots], mu[spots], bound[least], f_wide[low][least] / 1e6


def drain_bound(s, points=3600):
    """Largest drain impedance magnitude at each frequency for which the die
    is stable with any passive source, from the load stability circle. Zero
    where a short at the drain is already unstable."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    scale = np.abs(s22) ** 2 - np.abs(delta) ** 2
    centre = np.conj(s22 - delta * np.conj(s11)) / scale
    radius = np.abs(s12 * s21 / scale)
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    gamma = centre[:, None] + radius[:, None] * np.exp(1j * theta)[None, :]
    z = Z0 * (1 + gamma) / (1 - gamma)
    magnitude = np.where(np.abs(gamma) <= 1, np.abs(z), np.inf)
    bound = magnitude.min(axis=1)
    short = s11 - s12 * s21 / (1 + s22)
    return np.where(np.abs(short) < 1, bound, 0.0)


def output_match(die, board):
    """S21 against the available gain G_A = |S21|^2 / (1 - |S22|^2) of
    board input, die and choke into 50 ohm, at 900 MHz. Equal figures
    mean the drain is already conjugately matched, and no lossless
    output network can add small-signal gain."""
    _, (f_band, s_band) = die
    at = np.argmin(np.abs(f_band - F0))
    frequency = f_band[at:at + 1]
    stages = [*board_in(frequency, board, 20),
              s_to_abcd(s_band[at:at + 1]),
              shunt(1 / inductor(frequency, board['l_choke'], 20))]
    s = abcd_to_s(cascade(*stages))[0]
    available = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    z_out = Z0 * (1 + s[1, 1]) / (1 - s[1, 1])
    return 20 * np.log10(abs(s[1, 0])), 10 * np.log10(available), z_out


# ---------------------------------------------------------------- search

def worst(dies, board):
    result = {'s21_db': np.inf, 's11_worst_db': -np.inf, 'k_min': np.inf, 'delta_max': 0.0}
    for die in dies.values():
        for q in (20, 100):
            r = figures(die, board, q)
            if q == 20:
                result['s21_db'] = min(result['s21_db'], r['s21_db'])
                result['s11_worst_db'] = max(result['s11_worst_db'], r['s11_worst_db'])
            result['k_min'] = min(result['k_min'], r['k_min'])
            result['delta_max'] = max(result['delta_max'], r['delta_max'])
    return result


def search(dies, board, span=3):
    best, best_figures = None, None
    names = list(STEPS)
    grids = [board[name] + STEPS[name] * np.arange(-span, span + 1) for name in names]
    for values in itertools.product(*grids):
        trial = dict(board, **dict(zip(names, values)))
        r = worst(dies, trial)
        if r['s11_worst_db'] > S11_MAX or r['k_min'] < K_MIN or r['delta_max'] >= 1:
            continue
        if best is None or r['s21_db'] > best_figures['s21_db']:
            best, best_figures = trial, r
    return best, best_figures


# ---------------------------------------------------------------- report

def main(arguments):
    do_search = '--search' in arguments
    extracted = None
    if '--extracted' in arguments:
        at = arguments.index('--extracted')
        extracted = arguments[at + 1]
        arguments = arguments[:at] + arguments[at + 2:]
    corners = limits_corners()
    names = [name for name in arguments if name != '--search'] or list(corners)
    dies = {name: die_sparameters(corners[name], extracted=extracted) for name in names}

    print(f"{'corner':10s} {'Q':>4s} {'S21 dB':>8s} {'S11 dB':>8s} {'K min':>7s} {'at MHz':>7s} {'delta':>7s}")
    for name, die in dies.items():
        for q in (20, 100):
            r = figures(die, BOARD, q)
            print(f"{name:10s} {q:4d} {r['s21_db']:8.3f} {r['s11_worst_db']:8.3f} "
                  f"{r['k_min']:7.4f} {r['k_min_mhz']:7.0f} {r['delta_max']:7.4f}")

    print()
    print(f"{'corner':10s} {'die K':>7s} {'least':>7s} {'at MHz':>7s} {'S21 dB':>8s} {'G_A dB':>8s} {'output ohm':>16s}")
    for name, die in dies.items():
        k_f0, k_least, at = die_stability(die)
        s21_db, available_db, z_out = output_match(die, BOARD)
        print(f"{name:10s} {k_f0:7.3f} {k_least:7.3f} {at:7.0f} {s21_db:8.3f} {available_db:8.3f} "
              f"{z_out.real:8.1f} {z_out.imag:+6.1f}j")

    print()
    print('die alone below 100 MHz: K and mu at ' + ', '.join(f'{f / 1e6:.0f}' for f in LOW_SPOTS)
          + ' MHz, and the largest drain impedance that is stable with any source')
    for name, die in dies.items():
        k, mu, bound, at = die_low(die)
        print(f"{name:10s} K " + ' '.join(f'{v:.3f}' for v in k) + '  mu '
              + ' '.join(f'{v:.3f}' for v in mu) + f"  drain below {bound:.1f} ohm (at {at:.0f} MHz)")

    if do_search:
        best, r = search(dies, BOARD)
        print()
        if best is None:
            print('search: no board values hold the margins')
            sys.exit(1)
        for name in STEPS:
            print(f'{name:12s} {best[name]:.3g}')
        print(f"worst: S21 {r['s21_db']:.3f} dB, S11 {r['s11_worst_db']:.3f} dB, "
              f"K {r['k_min']:.4f}, |delta| {r['delta_max']:.4f}")


if __name__ == '__main__':
    main(sys.argv[1:])
