# ------------------------------------------------------------------
# budget.py  Link-budget equations of the driver amplifier
# ------------------------------------------------------------------

import numpy as np

from pipadrive import measure
from pipadrive.measure import MeasurementError

BOLTZMANN = 1.380649e-23
R_PORT = 50.0


class ModelError(MeasurementError):
    pass


# ------------------------------------------------------------------
# Powers and waves
# ------------------------------------------------------------------

def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(~np.isfinite(watts)) or np.any(watts <= 0.0):
        raise ModelError("power must be finite and above zero")
    return 10.0 * np.log10(watts / 1e-3)


def watts(level_dbm):
    return 1e-3 * 10.0 ** (np.asarray(level_dbm, dtype=float) / 10.0)


def available_power(v_source_peak, r_source=R_PORT):
    return abs(v_source_peak) ** 2 / (8.0 * r_source)


def delivered_power(v_peak, i_peak):
    return 0.5 * float(np.real(v_peak * np.conj(i_peak)))


def transducer_gain(v_load_peak, v_source_peak):
    """Complex S21 between equal 50 ohm ports."""
    if v_source_peak == 0:
        raise ModelError("source wave is zero")
    return 2.0 * v_load_peak / v_source_peak


# ------------------------------------------------------------------
# Match losses
# ------------------------------------------------------------------

def reflection(z_load, z_source=R_PORT):
    """Power-wave reflection of z_load seen from a source of z_source."""
    z_load = complex(z_load)
    z_source = complex(z_source)
    if z_load + z_source == 0:
        raise ModelError("load and source impedances cancel")
    return (z_load - np.conj(z_source)) / (z_load + z_source)


def mismatch_loss_db(gamma):
    magnitude = abs(gamma)
    if not magnitude < 1.0:
        raise ModelError(f"reflection {magnitude:.3f} leaves no power to deliver")
    return -10.0 * np.log10(1.0 - magnitude ** 2)


def loss_db(p_in, p_out):
    if p_in <= 0.0 or p_out <= 0.0:
        raise ModelError("a network passes no power")
    return 10.0 * np.log10(p_in / p_out)


# ------------------------------------------------------------------
# AM-AM and AM-PM core
# ------------------------------------------------------------------
# The core is a memoryless odd polynomial in the input wave x (sqrt W),
#   y = x (k1 + k3 |x|^2 + k5 |x|^4 + ...)
# so its gain is a polynomial in the input power p = |x|^2 and its phase
# carries the AM-PM.

class Core:
    def __init__(self, k1, coefficients, p_scale):
        self.k1 = complex(k1)
        self.coefficients = np.asarray(coefficients, dtype=complex)
        self.p_scale = float(p_scale)

    def gain(self, p):
        p = np.asarray(p, dtype=float) / self.p_scale
        total = np.full(p.shape, self.k1, dtype=complex)
        for order, k in enumerate(self.coefficients, start=1):
            total = total + k * p ** order
        return total

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        return x * self.gain(np.abs(x) ** 2)

    def am_pm_deg(self, p):
        return np.degrees(np.angle(self.gain(p) / self.k1))


def fit_core(k1, p_levels, gains, terms=None, low=None):
    """Least-squares core through complex gains measured at single levels.

    k1 is the small-signal gain and is held. With n levels, up to n - 1
    higher terms are fitted, and never more than three. low, two
    (power, gain) pairs well below the levels, holds the first term at
    their chord, and the levels then set the terms above it.
    """
    p_levels = np.asarray(p_levels, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if p_levels.ndim != 1 or p_levels.shape != gains.shape:
        raise ModelError("levels and gains must be 1-D and of one length")
    if p_levels.size < 2:
        raise ModelError("the core needs two or more drive levels")
    if np.any(p_levels <= 0.0) or not np.all(np.isfinite(gains)):
        raise ModelError("levels must be above zero and gains finite")
    if terms is None:
        terms = min(p_levels.size - 1, 3)
    if not 1 <= terms <= p_levels.size:
        raise ModelError(f"{terms} terms cannot be fitted to {p_levels.size} levels")

    p_scale = float(np.max(p_levels))
    normalised = p_levels / p_scale
    remainder = gains - complex(k1)
    held = []

    # Near compression the higher orders mix with the third, so the first
    # term comes from the gain difference of two low levels. A difference
    # also cancels the transient's own small error against the AC k1.
    if low is not None:
        low = sorted(low, key=lambda pair: pair[0])
        if len(low) != 2:
            raise ModelError(f"the chord needs two low levels, not {len(low)}")
        (p_first, g_first), (p_second, g_second) = low
        if not 0.0 < p_first < p_second < np.min(p_levels):
            raise ModelError("the low levels must be apart and below the fitted levels")
        if not np.all(np.isfinite([g_first, g_second])):
            raise ModelError("the low levels' gains must be finite")
        chord = (complex(g_second) - complex(g_first)) / ((p_second - p_first) / p_scale)
        remainder = remainder - chord * normalised
        held = [chord]

    first = len(held) + 1
    matrix = np.column_stack([normalised ** order for order in range(first, first + terms)])
    coefficients = np.linalg.lstsq(matrix.astype(complex), remainder, rcond=None)[0]
    return Core(k1, np.concatenate((held, coefficients)), p_scale)


def fit_residual_db(core, p_levels, gains):
    predicted = 20.0 * np.log10(np.abs(core.gain(p_levels)))
    measured = 20.0 * np.log10(np.abs(np.asarray(gains, dtype=complex)))
    return float(np.max(np.abs(predicted - measured)))


def compression_point(core, p_top, db=1.0, points=4000):
    """Available input power (W) where the gain first falls db below k1.

    The search stops at p_top, so the point is never taken from beyond the
    levels that the core was fitted to.
    """
    grid = np.linspace(p_top / points, p_top, points)
    try:
        p_in_dbm, _ = measure.compression_point(
            dbm(grid), 20.0 * np.log10(np.abs(core.gain(grid))),
            small_signal_gain_db=20.0 * np.log10(abs(core.k1)), db=db)
    except MeasurementError as error:
        raise ModelError(f"the fitted core: {error}") from error
    return float(watts(p_in_dbm))


def output_power(core, p):
    return p * np.abs(core.gain(p)) ** 2


# ------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------

def two_tone(core, p_tone, f1, f2, points=64):
    """Output spectrum of two equal tones through the core.

    The envelope is sampled over its period about the centre frequency, so
    every product falls on a bin. Returns frequencies (Hz) and output waves
    (sqrt W).
    """
    spacing = abs(f2 - f1)
    if spacing == 0.0:
        raise ModelError("the two tones coincide")
    centre = 0.5 * (f1 + f2)
    period = 2.0 / spacing
    time = np.arange(points) * period / points
    amplitude = np.sqrt(p_tone)
    x = amplitude * (np.exp(2j * np.pi * (f1 - centre) * time)
                     + np.exp(2j * np.pi * (f2 - centre) * time))
    waves = np.fft.fft(core(x)) / points
    offsets = np.fft.fftfreq(points, d=period / points)
    return centre + offsets, waves


def oip3_dbm(core, p_tone, f1, f2):
    """Output third-order intercept per tone, in dBm."""
    frequency, waves = two_tone(core, p_tone, f1, f2)
    peak_volts = np.sqrt(2.0 * R_PORT) * np.abs(waves)
    return measure.two_tone_ip3(frequency, peak_volts, f1, f2)


# ------------------------------------------------------------------
# Quiescent current error
# ------------------------------------------------------------------
# Mismatch coefficients of the kit's continuous models (sky130A models,
# global mismatch parameters), as sigma times sqrt(area in um^2), and for
# a res_high_po head as sigma times sqrt(width in um).

VT_COEFFICIENT = {
    "nfet_g5v0d10v5": 8.2e-3,
    "pfet_g5v0d10v5": 12.0e-3,
}
RESISTOR_COEFFICIENT = {
    "res_high_po":    2.06e-2,
    "res_generic_po": 12.0e-2,
}

# res_high_po body and heads at tt, as the kit's model draws them
HIGH_PO_SHEET     = 325.0     # ohm a square of body
HIGH_PO_HEAD      = 345.83    # ohm um, both heads of one resistor
HIGH_PO_HEAD_COEF = 6.3e-2
HIGH_PO_DL        = 0.247     # um of body beyond the drawn length


def sigma_vt(kind, w, l):
    return VT_COEFFICIENT[kind] / np.sqrt(w * l)


def sigma_resistor(kind, w, l):
    return RESISTOR_COEFFICIENT[kind] / np.sqrt(w * l)


def high_po(w, l):
    """Resistance (ohm) and one-sigma mismatch (ohm) of a res_high_po.

    The body and the heads draw apart, and at 5.73 um wide the heads'
    share is about as large as the body's.
    """
    if w <= 0.0 or l <= 0.0:
        raise ModelError("a resistor needs a width and a length above zero")
    body = HIGH_PO_SHEET * (l + HIGH_PO_DL) / w
    head = HIGH_PO_HEAD / w
    sigma = np.hypot(body * sigma_resistor("res_high_po", w, l),
                     head * HIGH_PO_HEAD_COEF / np.sqrt(w))
    return body + head, float(sigma)


def ratio_sigma(sigma_unit, series, parallel=1):
    """Relative one-sigma error of a string of like units against another.

    series units set the reference, parallel units the replica's drop.
    """
    if series < 1 or parallel < 1:
        raise ModelError("a string needs one or more units on each side")
    return float(sigma_unit * np.sqrt(1.0 / series + 1.0 / parallel))


def pair_offset(sigma_each, gain=1.0):
    """Input-referred one-sigma offset of a matched pair, referred by gain."""
    if sigma_each < 0.0 or gain < 0.0:
        raise ModelError("a pair's sigma and gain cannot be negative")
    return float(np.sqrt(2.0) * gain * sigma_each)


def iq_error_terms(array_gm_over_id, v_rd, replica, replica_rs, ratio, offsets, cells):
    """Relative one-sigma Iq errors of the bias loop, by source.

    The loop holds the replica's current, so a replica threshold or
    degeneration error moves the shared gate and the array current by
    gm/ID of the array (replica in V, replica_rs as its source voltage
    times the relative Rs error). The resistor ratio acts directly.
    offsets holds the error amplifier's input-referred offsets (V), which
    act through the drop across RD. cells holds the unit cell's threshold
    error, its Rs error as a source voltage and the count, averaged over
    the array.
    """
    if array_gm_over_id <= 0.0 or v_rd <= 0.0:
        raise ModelError("array gm/ID and the RD drop must be above zero")
    sigma_vt_cell, sigma_source_cell, count = cells
    if count < 1:
        raise ModelError("the array needs one or more cells")
    terms = {
        "replica":    array_gm_over_id * replica,
        "replica_rs": array_gm_over_id * replica_rs,
        "ratio":      ratio,
    }
    for name, sigma in offsets.items():
        terms[name] = sigma / v_rd
    terms["unit_cells"] = (array_gm_over_id * np.hypot(sigma_vt_cell, sigma_source_cell)
                           / np.sqrt(count))
    return terms


def root_sum_square(values):
    return float(np.sqrt(np.sum(np.square(list(values)))))


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def kelvin(celsius):
    return celsius + 273.15


def noise_figure_db(input_noise_v, temp_c, r_source=R_PORT):
    """From the input-referred noise density, source resistor included."""
    reference = 4.0 * BOLTZMANN * kelvin(temp_c) * r_source
    density = abs(input_noise_v) ** 2
    if not np.isfinite(density) or density < reference:
        raise ModelError("input noise is below the source's own, so the noise run is wrong")
    return 10.0 * np.log10(density / reference)


def thermal_noise_ratio(noise_v, resistance, temp_c):
    return abs(noise_v) ** 2 / (4.0 * BOLTZMANN * kelvin(temp_c) * resistance)
