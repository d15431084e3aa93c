# ------------------------------------------------------------------
# measure.py  Waveform measurements for the pipadrive benches
# ------------------------------------------------------------------

import math

import numpy as np


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {value}")
    return value


def _positive(value, what):
    value = _number(value, what)
    if value <= 0.0:
        raise MeasurementError(f"{what} must be above zero, got {value}")
    return value


def _magnitude(value, what):
    try:
        magnitude = abs(complex(value))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not a number: {value!r}") from error
    if not math.isfinite(magnitude):
        raise MeasurementError(f"{what} is not finite: {value}")
    if magnitude == 0.0:
        raise MeasurementError(f"{what} is zero")
    return magnitude


def _waveform(t, x):
    """Time and values as float arrays, duplicate time points dropped."""
    t = np.asarray(t)
    x = np.asarray(x)
    if np.iscomplexobj(t):
        if np.any(t.imag != 0.0):
            raise MeasurementError("time axis has an imaginary part")
        t = t.real
    t = t.astype(float)
    if t.ndim != 1 or x.ndim != 1 or t.size != x.size:
        raise MeasurementError(
            f"time and values must be 1-D and of one length "
            f"({t.shape} and {x.shape})")
    if t.size < 4:
        raise MeasurementError(f"only {t.size} samples")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time axis is not finite")
    step = np.diff(t)
    if np.any(step < 0.0):
        raise MeasurementError("time axis runs backwards")

    # ngspice can repeat a time point at a breakpoint, which would
    # divide by zero in the interpolation, so the repeat is dropped
    keep = np.concatenate(([True], step > 0.0))
    return t[keep], x[keep]


def _covers(t, t_start, t_stop, period):
    """Check the data spans [t_start, t_stop], allowing rounding in the end times."""
    slack = 1e-6 * period
    if t_stop <= t_start:
        raise MeasurementError(f"empty span {t_start:g} to {t_stop:g} s")
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasurementError(
            f"span {t_start:g} to {t_stop:g} s lies outside the data "
            f"({t[0]:g} to {t[-1]:g} s)")


def _interpolate(t, x, grid):
    """Four-point Lagrange interpolation on an uneven time axis."""
    right = np.searchsorted(t, grid, side="right")
    first = np.clip(right - 2, 0, t.size - 4)
    nodes = first[:, None] + np.arange(4)
    tn = t[nodes]
    xn = x[nodes]
    result = np.zeros(grid.shape, dtype=np.result_type(x.dtype, float))
    for i in range(4):
        weight = np.ones(grid.shape)
        for j in range(4):
            if j != i:
                weight *= (grid - tn[:, j]) / (tn[:, i] - tn[:, j])
        result = result + weight * xn[:, i]
    return result


# ------------------------------------------------------------------
# Resampling and spectra
# ------------------------------------------------------------------

def uniform(t, x, t_start, t_stop, points_per_period, f0):
    """Resample onto t_start + k / (f0 points_per_period) for times below t_stop."""
    f0 = _positive(f0, "f0")
    if int(points_per_period) != points_per_period or points_per_period < 4:
        raise MeasurementError(
            f"points_per_period must be an integer of 4 or more, "
            f"got {points_per_period}")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    t, x = _waveform(t, x)
    period = 1.0 / f0
    _covers(t, t_start, t_stop, period)

    step = period / points_per_period
    count = int(math.floor((t_stop - t_start) / step + 1e-6))
    if count < 1:
        raise MeasurementError("span shorter than one grid step")
    grid = t_start + step * np.arange(count)
    grid = np.clip(grid, t[0], t[-1])

    # only the samples that feed the grid need to be finite
    low = max(np.searchsorted(t, grid[0], side="right") - 3, 0)
    high = min(np.searchsorted(t, grid[-1], side="right") + 3, t.size)
    if not np.all(np.isfinite(x[low:high])):
        raise MeasurementError("values are not finite inside the span")
    return t_start + step * np.arange(count), _interpolate(t, x, grid)


def _whole_periods(span, f0):
    return int(math.floor(span * f0 + 1e-6))


def phasors(t, x, f0, t_stop, window=20e-9, harmonics=5):
    """DC and harmonic peak phasors over the whole periods of f0 ending at t_stop.

    H1 is A exp(j phi) for x = A cos(2 pi f0 t + phi), with phase taken
    against t = 0.
    """
    f0 = _positive(f0, "f0")
    window = _positive(window, "window")
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasurementError(f"harmonics must be a whole number, got {harmonics}")
    periods = _whole_periods(window, f0)
    if periods < 2:
        raise MeasurementError(
            f"window of {window:g} s holds {periods} whole periods, "
            f"2 are needed")
    t_stop = _number(t_stop, "t_stop")
    t_start = t_stop - periods / f0
    points = max(128, 8 * int(harmonics))
    grid, values = uniform(t, x, t_start, t_stop, points, f0)

    result = np.empty(int(harmonics) + 1, dtype=complex)
    result[0] = np.mean(values)
    for k in range(1, int(harmonics) + 1):
        kernel = np.exp(-2j * np.pi * k * f0 * grid)
        result[k] = 2.0 * np.mean(values * kernel)
    return result


def spectrum(t, x, t_start, t_stop, f_sample):
    """Frequencies and peak amplitudes from an FFT of [t_start, t_stop).

    The span must hold a whole number of periods of every tone of interest.
    """
    f_sample = _positive(f_sample, "f_sample")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    span = t_stop - t_start
    points = int(round(span * f_sample))
    if points < 8 or abs(points / f_sample - span) > 1e-6 / f_sample:
        raise MeasurementError(
            f"span {span:g} s is not a whole number of samples at "
            f"{f_sample:g} Hz")
    grid, values = uniform(t, x, t_start, t_stop, points, 1.0 / span)
    transform = np.fft.rfft(values) / points
    amplitudes = 2.0 * np.abs(transform)
    amplitudes[0] = abs(transform[0])
    if points % 2 == 0:
        amplitudes[-1] = abs(transform[-1])
    return np.fft.rfftfreq(points, 1.0 / f_sample), amplitudes


FIT_CONDITION = 100.0


def intermodulation_frequencies(f1, f2, order):
    """Every frequency m f1 + n f2 at or above zero with |m| + |n| <= order."""
    f1 = _positive(f1, "f1")
    f2 = _positive(f2, "f2")
    if int(order) != order or order < 1:
        raise MeasurementError(f"order must be a whole number of 1 or more, got {order}")
    order = int(order)
    found = {}
    for m in range(-order, order + 1):
        for n in range(-(order - abs(m)), order - abs(m) + 1):
            f = m * f1 + n * f2
            if f >= -1e-9 * max(f1, f2):
                found.setdefault(round(f, 3), abs(f))
    return np.array(sorted(found.values()))


def tone_fit(t, x, frequencies, t_start, t_stop):
    """Peak phasors of sinusoids at known frequencies, fitted together on the raw points.

    Weighted least squares over [t_start, t_stop], each time point weighted
    by the time it stands for, so the window need not hold whole periods of
    any tone. Every line of any size must be among the frequencies, since
    one left out leaks into its neighbours. H is A exp(j phi) for
    A cos(2 pi f t + phi), with phase taken against t = 0, and a zero
    frequency gives the mean.
    """
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasurementError("frequencies must be a 1-D list of one or more")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0.0):
        raise MeasurementError("frequencies must be finite and not negative")
    ordered = np.sort(frequencies)
    span = t_stop - t_start
    if ordered.size > 1 and np.min(np.diff(ordered)) * span < 0.25:
        raise MeasurementError(
            f"two frequencies lie closer than a quarter of 1 / {span:g} s")
    t, x = _waveform(t, x)
    if np.iscomplexobj(x):
        raise MeasurementError("tone fit of a complex vector")
    x = x.astype(float)
    _covers(t, t_start, t_stop, span)

    inside = (t >= t_start) & (t <= t_stop)
    t, x = t[inside], x[inside]
    if not np.all(np.isfinite(x)):
        raise MeasurementError("values are not finite inside the window")

    # the highest line needs two points a period at the widest step
    widest = np.max(np.diff(t))
    if ordered[-1] * widest >= 0.5:
        raise MeasurementError(
            f"a step of {widest:g} s cannot resolve {ordered[-1]:g} Hz")

    # each point stands for half of each interval beside it
    weight = np.empty(t.size)
    weight[1:-1] = 0.5 * (t[2:] - t[:-2])
    weight[0] = 0.5 * (t[1] - t[0])
    weight[-1] = 0.5 * (t[-1] - t[-2])
    root = np.sqrt(weight / span)

    columns = []
    for f in frequencies:
        phase = 2.0 * np.pi * f * t
        columns.append(np.cos(phase))
        if f > 0.0:
            columns.append(-np.sin(phase))
    matrix = np.column_stack(columns) * root[:, None]
    # A line that the others nearly span, such as a whole MHz beside tones
    # on half MHz over 1 us, would take up any error left out of the fit.
    solution, _, rank, singular = np.linalg.lstsq(matrix, x * root, rcond=None)
    if rank < matrix.shape[1] or singular[-1] * FIT_CONDITION < singular[0]:
        raise MeasurementError(
            f"the lines cannot be told apart over the window "
            f"(condition {singular[0] / singular[-1]:.3g})")

    result = np.empty(frequencies.size, dtype=complex)
    column = 0
    for index, f in enumerate(frequencies):
        if f > 0.0:
            result[index] = solution[column] + 1j * solution[column + 1]
            column += 2
        else:
            result[index] = solution[column]
            column += 1
    return result


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def dbm(peak_volts, r=50.0):
    """Power in dBm of a sine of peak amplitude peak_volts into r."""
    r = _positive(r, "load resistance")
    magnitude = _magnitude(peak_volts, "amplitude")
    return 10.0 * math.log10(magnitude ** 2 / 2.0 / r / 1e-3)


def pae_pct(p_out_w, p_in_w, p_dc_w):
    """Power-added efficiency in percent."""
    p_out_w = _number(p_out_w, "output power")
    p_in_w = _number(p_in_w, "input power")
    p_dc_w = _positive(p_dc_w, "DC power")
    return 100.0 * (p_out_w - p_in_w) / p_dc_w


# ------------------------------------------------------------------
# Final values and per-period records
# ------------------------------------------------------------------

def _mean(t, x, start, stop):
    """Time average of the piecewise-linear waveform over [start, stop]."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside],
                             [np.interp(stop, t, x)]))
    return np.trapezoid(values, times) / (stop - start)


def final_value(t, x, t_end, band, window=20e-9):
    """Mean over the last window, checked against the window before it."""
    band = _positive(band, "band")
    window = _positive(window, "window")
    t_end = _number(t_end, "t_end")
    t, x = _waveform(t, x)
    if np.iscomplexobj(x):
        raise MeasurementError("final value of a complex vector")
    x = x.astype(float)
    _covers(t, t_end - 2.0 * window, t_end, window)
    start = max(t_end - 2.0 * window, t[0])
    stop = min(t_end, t[-1])
    used = (t >= start - window) & (t <= stop + window)
    if not np.all(np.isfinite(x[used])):
        raise MeasurementError("values are not finite in the final windows")

    earlier = _mean(t, x, start, stop - window)
    last = _mean(t, x, stop - window, stop)
    if abs(last - earlier) > band:
        raise MeasurementError(
            f"not settled: last two {window:g} s means are {earlier:.6g} "
            f"and {last:.6g}, band {band:g}")
    return float(last)


def _periods(t, x, f0, t_start, t_stop):
    f0 = _positive(f0, "f0")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    count = _whole_periods(t_stop - t_start, f0)
    if count < 1:
        raise MeasurementError(
            f"span {t_start:g} to {t_stop:g} s holds no whole period")
    points = 64
    grid, values = uniform(t, x, t_start, t_start + count / f0, points, f0)
    grid = grid.reshape(count, points)
    values = values.reshape(count, points)
    centres = t_start + (np.arange(count) + 0.5) / f0
    return centres, grid, values, f0


def period_means(t, x, f0, t_start, t_stop):
    """Mean of each whole period from t_start, reported at the period centre."""
    centres, _, values, _ = _periods(t, x, f0, t_start, t_stop)
    return centres, values.mean(axis=1)


def period_amplitudes(t, x, f0, t_start, t_stop):
    """Fundamental peak amplitude of each whole period, at the period centre."""
    centres, grid, values, f0 = _periods(t, x, f0, t_start, t_stop)
    kernel = np.exp(-2j * np.pi * f0 * grid)
    return centres, 2.0 * np.abs(np.mean(values * kernel, axis=1))


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def _last_exit(times, values, t_step, low, high):
    """Time after t_step at which values last leave [low, high], less t_step.

    The exit is placed by linear interpolation between the last sample
    outside the band and the sample after it. A record that ends outside
    the band has not settled and raises.
    """
    t_step = _number(t_step, "t_step")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError("times and values must be 1-D and of one length")
    after = times > t_step
    if not np.any(after):
        raise MeasurementError(f"no sample after the step at {t_step:g} s")
    times = times[after]
    values = values[after]
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("values after the step are not finite")

    outside = (values < low) | (values > high)
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == times.size - 1:
        raise MeasurementError(
            f"still outside the band at the last sample ({times[-1]:g} s)")

    edge = high if values[last] > high else low
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_step)


def settle_time(times, values, t_step, final, band):
    """Last time after t_step with |values - final| > band, less t_step."""
    final = _number(final, "final value")
    band = _positive(band, "band")
    return _last_exit(times, values, t_step, final - band, final + band)


def _amplitude_band(times, amps, t_step, final_amp, db_band):
    final_amp = _magnitude(final_amp, "final amplitude")
    db_band = _positive(db_band, "dB band")
    amps = np.abs(np.asarray(amps))
    low = final_amp * 10.0 ** (-db_band / 20.0)
    high = final_amp * 10.0 ** (db_band / 20.0)
    return _last_exit(times, amps, t_step, low, high)


def amplitude_settle_time(times, amps, t_step, final_amp, db_band=0.1):
    """Last time after t_step with |20 log10(amps / final_amp)| > db_band."""
    return _amplitude_band(times, amps, t_step, final_amp, db_band)


def rise_above_time(times, amps, t_step, level):
    """Last time after t_step at which amps exceed level, less t_step.

    Used after an off step with level at 1% of the on amplitude.
    """
    level = _positive(level, "level")
    amps = np.abs(np.asarray(amps))
    return _last_exit(times, amps, t_step, -np.inf, level)


def startup_time(times, amps, t_enable, final_amp, db_band=0.5):
    """Last time after t_enable with the envelope outside +-db_band of final."""
    return _amplitude_band(times, amps, t_enable, final_amp, db_band)


# ------------------------------------------------------------------
# Two-port data
# ------------------------------------------------------------------

def _to_source(v, v_source):
    v = np.asarray(v)
    v_source = np.asarray(v_source)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(v_source))):
        raise MeasurementError("AC voltages are not finite")
    if np.any(v_source == 0):
        raise MeasurementError("source voltage is zero")
    return v / v_source


def reflection(v_port, v_source):
    """S11 of a port fed from v_source (open circuit) through the reference impedance."""
    return 2.0 * _to_source(v_port, v_source) - 1.0


def transmission(v_out, v_source, z_in=50.0, z_out=50.0):
    """S21 to a port loaded by its reference impedance z_out."""
    z_in = _positive(z_in, "z_in")
    z_out = _positive(z_out, "z_out")
    return 2.0 * _to_source(v_out, v_source) * math.sqrt(z_in / z_out)


def s_from_ac(forward_v1, forward_v2, reverse_v1, reverse_v2, v_source):
    """S11, S12, S21, S22 from two AC runs, one driving each port.

    Each run feeds its port from an open-circuit source v_source through
    50 ohm and terminates the other port in 50 ohm.
    """
    s11 = reflection(forward_v1, v_source)
    s21 = transmission(forward_v2, v_source)
    s12 = transmission(reverse_v1, v_source)
    s22 = reflection(reverse_v2, v_source)
    return s11, s12, s21, s22


def finite_sparameters(*s):
    """The four S-parameters as complex arrays, refusing any non-finite one."""
    arrays = [np.asarray(value, dtype=complex) for value in s]
    for value in arrays:
        if not np.all(np.isfinite(value)):
            raise MeasurementError("S-parameters are not finite")
    return arrays


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| at each frequency."""
    s11, s12, s21, s22 = finite_sparameters(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0.0):
        raise MeasurementError("S12 S21 is zero, K is unbounded")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) \
        / (2.0 * loop)
    return k, np.abs(delta)


def edwards_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu at each frequency: the distance from the centre of
    the load plane to the nearest load that makes the input unstable.
    Above 1 at every frequency means unconditional stability."""
    s11, s12, s21, s22 = finite_sparameters(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    spread = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(spread == 0.0):
        raise MeasurementError("mu is unbounded: S22 - delta S11* and S12 S21 are zero")
    return (1.0 - np.abs(s11) ** 2) / spread


def band(frequency, f_low, f_high):
    """Mask of the sweep points from f_low to f_high, which the sweep must cover."""
    f_low = _positive(f_low, "f_low")
    f_high = _positive(f_high, "f_high")
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    frequency = frequency.astype(float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("frequency must be 1-D with two or more points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("frequency must be finite and rising")
    if f_high <= f_low:
        raise MeasurementError(f"empty band {f_low:g} to {f_high:g} Hz")
    slack = 1e-6
    if frequency[0] > f_low * (1 + slack) or frequency[-1] < f_high * (1 - slack):
        raise MeasurementError(
            f"band {f_low:g} to {f_high:g} Hz lies outside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return (frequency >= f_low * (1 - slack)) & (frequency <= f_high * (1 + slack))


def worst_at(axis, values, kind):
    """The largest or smallest of values and the axis point where it lies."""
    axis = np.asarray(axis)
    if np.iscomplexobj(axis):
        axis = axis.real
    axis = axis.astype(float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    if axis.shape != values.shape:
        raise MeasurementError("axis and values must be of one length")
    if not np.all(np.isfinite(axis)):
        raise MeasurementError("axis is not finite")
    value = worst(values, kind)
    index = int(np.argmax(values) if kind == "max" else np.argmin(values))
    return value, float(axis[index])


def worst(values, kind):
    """The largest (kind 'max') or smallest (kind 'min') of values."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values are not finite")
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise MeasurementError(f"kind must be 'max' or 'min', got {kind!r}")


# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------

def compression_point(pin_dbm, gain_db, small_signal_gain_db=None, db=1.0):
    """Input and output power (dBm) where the gain has fallen db below small signal.

    The small-signal gain defaults to the gain at the first sweep point.
    The crossing is interpolated linearly between sweep points.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.ndim != 1 or pin_dbm.shape != gain_db.shape or pin_dbm.size < 2:
        raise MeasurementError("need two or more sweep points of one length")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("sweep is not finite")
    if np.any(np.diff(pin_dbm) <= 0.0):
        raise MeasurementError("input power must rise through the sweep")
    db = _positive(db, "compression")
    if small_signal_gain_db is None:
        reference = float(gain_db[0])
    else:
        reference = _number(small_signal_gain_db, "small-signal gain")

    compression = reference - gain_db
    reached = np.flatnonzero(compression >= db)
    if reached.size == 0:
        raise MeasurementError(
            f"gain never falls {db:g} dB (largest fall {compression.max():.3g} dB)")
    i = int(reached[0])
    if i == 0:
        raise MeasurementError("sweep starts already compressed")
    fraction = (db - compression[i - 1]) / (compression[i] - compression[i - 1])
    p_in = pin_dbm[i - 1] + fraction * (pin_dbm[i] - pin_dbm[i - 1])
    return float(p_in), float(p_in + reference - db)


def _tone(freqs, amps, f, tolerance):
    index = int(np.argmin(np.abs(freqs - f)))
    if abs(freqs[index] - f) > tolerance:
        raise MeasurementError(f"no spectral line at {f:g} Hz")
    return dbm(amps[index])


def two_tone_ip3(freqs, amps, f1, f2):
    """OIP3 in dBm, the lower of the intercepts of the two third-order products.

    Each intercept uses the tone next to its product, so the lower product
    2 fa - fb is set against fa and the upper one against fb (fa < fb).
    """
    freqs = np.asarray(freqs)
    if np.iscomplexobj(freqs):
        freqs = freqs.real
    freqs = freqs.astype(float)
    amps = np.abs(np.asarray(amps))
    if freqs.ndim != 1 or freqs.shape != amps.shape or freqs.size == 0:
        raise MeasurementError("frequencies and amplitudes must be 1-D and of one length")
    low, high = sorted((_positive(f1, "f1"), _positive(f2, "f2")))
    spacing = high - low
    if spacing <= 0.0 or 2.0 * low - high <= 0.0:
        raise MeasurementError(f"tones {f1:g} and {f2:g} Hz give no usable products")
    tolerance = 1e-3 * spacing

    p_low = _tone(freqs, amps, low, tolerance)
    p_high = _tone(freqs, amps, high, tolerance)
    p_im_low = _tone(freqs, amps, 2.0 * low - high, tolerance)
    p_im_high = _tone(freqs, amps, 2.0 * high - low, tolerance)
    intercept_low = p_low + (p_low - p_im_low) / 2.0
    intercept_high = p_high + (p_high - p_im_high) / 2.0
    return min(intercept_low, intercept_high)


def largest_spur_dbc(freqs, amps, f0, guard):
    """Largest line away from DC and every harmonic of f0, in dB below the f0 line.

    Lines within guard of DC or of a harmonic are left out, so the
    sidebands of a settling envelope do not count as spurs.
    """
    freqs = np.asarray(freqs)
    if np.iscomplexobj(freqs):
        freqs = freqs.real
    freqs = freqs.astype(float)
    amps = np.abs(np.asarray(amps))
    if freqs.ndim != 1 or freqs.shape != amps.shape or freqs.size < 4:
        raise MeasurementError("frequencies and amplitudes must be 1-D and of one length")
    f0 = _positive(f0, "f0")
    guard = _positive(guard, "guard")
    if guard >= f0 / 2.0:
        raise MeasurementError(f"a guard of {guard:g} Hz leaves nothing between the harmonics")
    carrier = _tone(freqs, amps, f0, guard)
    distance = np.abs(freqs - f0 * np.round(freqs / f0))
    away = distance > guard
    if not np.any(away):
        raise MeasurementError("no line lies away from the harmonics")
    spur = float(np.max(amps[away]))
    if spur == 0.0:
        return -math.inf
    return dbm(spur) - carrier


# ------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------

def peak_response(frequency, response, f_low, f_high):
    """Largest |response| over [f_low, f_high], in dB, and its frequency."""
    f_low = _positive(f_low, "f_low")
    f_high = _positive(f_high, "f_high")
    if f_high <= f_low:
        raise MeasurementError(f"empty band {f_low:g} to {f_high:g} Hz")
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    frequency = frequency.astype(float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise MeasurementError("frequency and response must be 1-D and of one length")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("frequency must be finite and rising")
    slack = 1e-6
    if frequency[0] > f_low * (1 + slack) or frequency[-1] < f_high * (1 - slack):
        raise MeasurementError(
            f"band {f_low:g} to {f_high:g} Hz lies outside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    inside = (frequency >= f_low * (1 - slack)) & (frequency <= f_high * (1 + slack))
    magnitude = np.abs(response[inside])
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("response is not finite inside the band")
    if np.any(magnitude == 0.0):
        raise MeasurementError("response is zero inside the band")
    index = int(np.argmax(magnitude))
    return 20.0 * math.log10(magnitude[index]), float(frequency[inside][index])


def _records_between(times, values, t_start, t_stop):
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError("times and values must be 1-D and of one length")
    inside = (times > t_start) & (times <= t_stop)
    if not np.any(inside):
        raise MeasurementError(f"no sample between {t_start:g} and {t_stop:g} s")
    values = values[inside]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values between the steps are not finite")
    return values


def excursion(times, values, t_start, t_stop, before, after):
    """Largest departure beyond the span of the settled values before and after.

    Only samples in (t_start, t_stop] count. The result is positive above
    the span, negative below it and zero inside it.
    """
    before = _number(before, "value before")
    after = _number(after, "value after")
    values = _records_between(times, values, t_start, t_stop)
    above = values.max() - max(before, after)
    below = min(before, after) - values.min()
    if max(above, below) <= 0.0:
        return 0.0
    return float(above) if above >= below else -float(below)


def envelope_dip_db(times, amps, t_start, t_stop, before, after):
    """Deepest fall of amps below the lower settled amplitude, in dB.

    Only samples in (t_start, t_stop] count, and a record that never falls
    below both settled amplitudes gives zero.
    """
    floor = min(_magnitude(before, "amplitude before"),
                _magnitude(after, "amplitude after"))
    amps = _records_between(times, np.abs(np.asarray(amps)), t_start, t_stop)
    lowest = amps.min()
    if lowest >= floor:
        return 0.0
    if lowest == 0.0:
        raise MeasurementError("amplitude falls to zero")
    return 20.0 * math.log10(floor / lowest)
