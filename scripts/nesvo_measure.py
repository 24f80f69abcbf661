"""Measurements on ngspice wrdata output for the NESVO testbenches."""

import math
import os
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class MeasurementError(Exception):
    pass


class MeasurementVoid(MeasurementError):
    pass


def printed_figures(text):
    """The figures of post and bench output, from its "name = number" lines."""
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return figures


# input checks

def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {number}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0.0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def _series(x, y, x_name="t", y_name="y", allow_complex=False):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=complex if allow_complex else float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{x_name}/{y_name} are not numeric: {error}") from None
    if x.ndim != 1 or y.ndim != 1:
        raise MeasurementError(f"{x_name} and {y_name} must be one-dimensional")
    if x.size != y.size:
        raise MeasurementError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < 3:
        raise MeasurementError(f"only {x.size} points in the record")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{x_name} or {y_name} contains NaN or inf")
    if np.any(np.diff(x) <= 0.0):
        raise MeasurementError(f"{x_name} is not strictly increasing")
    return x, y


# run context

def run_folder():
    """The run folder that signoff names in SIGNOFF_DIR; a post script never guesses it."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def run_temperature():
    """Junction temperature of the run in C, from SIGNOFF_TEMP."""
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None or not value.strip():
        raise MeasurementError("SIGNOFF_TEMP is not set")
    return _finite("SIGNOFF_TEMP", value)


# wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_groups(names):
    # ngspice writes a complex vector as two columns under the same name
    # (real, then imaginary). The first column is the scale and is always real.
    groups = [(names[0], [0])]
    index = 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            groups.append((names[index], [index, index + 1]))
            index += 2
        else:
            groups.append((names[index], [index]))
            index += 1
    return groups


def _group_values(table, columns):
    if len(columns) == 2:
        return table[:, columns[0]] + 1j * table[:, columns[1]]
    return table[:, columns[0]].copy()


def _find_group(groups, table, wanted, path):
    key = wanted.lower()
    matches = [group for group in groups if group[0].lower() == key]

    # a plot prefix such as noise1.onoise_spectrum may be left out
    if not matches:
        matches = [group for group in groups
                   if "." in group[0] and group[0].lower().split(".", 1)[1] == key]
    if not matches:
        available = ", ".join(name for name, _ in groups)
        raise MeasurementError(f"{path}: no column '{wanted}' (header has {available})")

    # The scale of a noise or AC plot can also be listed as a vector, which
    # repeats its name. That is harmless as long as the copies agree.
    first = _group_values(table, matches[0][1])
    for other in matches[1:]:
        if not np.array_equal(first, _group_values(table, other[1])):
            raise MeasurementError(f"{path}: column '{wanted}' appears more than once "
                                   "with different data (is wr_singlescale set?)")
    return first


def read_wrdata(path, columns):
    path = Path(path)
    if isinstance(columns, str):
        columns = [columns]
    if not columns:
        raise MeasurementError("no columns requested")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    # header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasurementError(f"{path} has no header line (set wr_vecnames before wrdata)")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path} has a header but no data")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, "
                                   f"header has {len(names)}")

    # values
    flat = [field for _, fields in rows for field in fields]
    try:
        table = np.array(flat, dtype=float).reshape(len(rows), len(names))
    except ValueError:
        number, field = next((number, field) for number, fields in rows
                             for field in fields if not _is_number(field))
        raise MeasurementError(f"{path}:{number}: not a number: {field!r}") from None
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}:{rows[row][0]}: {table[row, column]} "
                               f"in column '{names[column]}'")
    if np.any(np.diff(table[:, 0]) <= 0.0):
        row = int(np.argmax(np.diff(table[:, 0]) <= 0.0)) + 1
        raise MeasurementError(f"{path}:{rows[row][0]}: scale '{names[0]}' "
                               "is not increasing")

    groups = _column_groups(names)
    return {wanted: _find_group(groups, table, wanted, path) for wanted in columns}


# cycles and peaks

def _rising_crossings(t, x, hysteresis):
    # Count a rising edge only after x has been below -hysteresis and then
    # above +hysteresis, so that ripple around zero cannot add edges.
    state = np.zeros(x.size, dtype=int)
    state[x > hysteresis] = 1
    state[x < -hysteresis] = -1
    armed = np.flatnonzero(state)
    if armed.size < 2:
        return np.array([])
    levels = state[armed]
    edges = np.flatnonzero((levels[:-1] == -1) & (levels[1:] == 1))

    times = []
    for edge in edges:
        start, stop = armed[edge], armed[edge + 1]
        segment = x[start:stop + 1]
        step = np.flatnonzero((segment[:-1] <= 0.0) & (segment[1:] > 0.0))[-1] + start
        fraction = -x[step] / (x[step + 1] - x[step])
        times.append(t[step] + fraction * (t[step + 1] - t[step]))
    return np.array(times)


def _parabola(x, y):
    # centred and scaled so that times near 1e-8 s keep their precision
    origin, scale = x[1], x[2] - x[0]
    return origin, scale, np.polyfit((x - origin) / scale, y, 2)


def _peak(t, x, index):
    # parabola through the top three samples, on the uneven grid
    if index == 0 or index == x.size - 1:
        return x[index]
    origin, scale, (a, b, c) = _parabola(t[index - 1:index + 2], x[index - 1:index + 2])
    if a >= 0.0:
        return x[index]
    vertex = -b / (2.0 * a)
    if not (t[index - 1] - origin) / scale <= vertex <= (t[index + 1] - origin) / scale:
        return x[index]
    return max(x[index], c - b * b / (4.0 * a))


def _swing(t, x):
    high = _peak(t, x, int(np.argmax(x)))
    low = -_peak(t, -x, int(np.argmax(-x)))
    return 0.5 * (high - low)


def _integral(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def _time_mean(t, y):
    return _integral(t, y) / (t[-1] - t[0])


def _centre(t, x, hysteresis):
    # The window rarely holds a whole number of cycles, so a plain mean is
    # biased. Take it again between the first and last rising edges.
    crossings = _rising_crossings(t, x - _time_mean(t, x), hysteresis)
    if crossings.size < 2:
        return _time_mean(t, x)
    inside = (t >= crossings[0]) & (t <= crossings[-1])
    return _time_mean(t[inside], x[inside])


def _last_window(t, y, window, name):
    window = _positive(name, window)
    if t[-1] - t[0] < window:
        raise MeasurementError(f"record is {t[-1] - t[0]:.4g} s long, "
                               f"shorter than the {window:.4g} s window")
    keep = t >= t[-1] - window
    return t[keep], y[keep]


# oscillation

def oscillation(t, vdiff, window=2.5e-9, min_amplitude=0.2, max_drift=0.02):
    t, vdiff = _series(t, vdiff, "t", "vdiff")
    min_amplitude = _positive("min_amplitude", min_amplitude)
    max_drift = _positive("max_drift", max_drift)
    t, v = _last_window(t, vdiff, window, "window")

    amplitude = _swing(t, v)
    if amplitude < min_amplitude:
        raise MeasurementVoid(f"no oscillation: amplitude {amplitude:.4g} V is under "
                              f"{min_amplitude:.4g} V in the last {t[-1] - t[0]:.4g} s")

    hysteresis = 0.2 * amplitude
    crossings = _rising_crossings(t, v - _centre(t, v, hysteresis), hysteresis)
    cycles = crossings.size - 1
    if cycles < 4:
        raise MeasurementVoid(f"only {max(cycles, 0)} full cycles in the last "
                              f"{t[-1] - t[0]:.4g} s, need 4")

    # period from a line through every rising edge
    period = np.polyfit(np.arange(crossings.size), crossings, 1)[0]
    freq = 1.0 / period

    # Drift of the per-cycle amplitude comes from a line fitted through every
    # cycle, so that one odd cycle does not decide, and is scaled to the whole
    # window rather than to the span of the full cycles.
    centres = 0.5 * (crossings[:-1] + crossings[1:])
    per_cycle = np.empty(cycles)
    for cycle in range(cycles):
        inside = (t >= crossings[cycle]) & (t <= crossings[cycle + 1])
        per_cycle[cycle] = _swing(t[inside], v[inside])
    slope = np.polyfit(centres, per_cycle, 1)[0]
    drift = slope * (t[-1] - t[0]) / per_cycle.mean()
    if abs(drift) > max_drift:
        trend = "growing" if drift > 0 else "decaying"
        raise MeasurementVoid(f"not steady: amplitude still {trend}, {100 * drift:+.2f} % "
                              f"over the last {t[-1] - t[0]:.4g} s "
                              f"(limit {100 * max_drift:.2f} %)")

    return {"freq_hz": float(freq), "amplitude": float(amplitude), "cycles": int(cycles)}


# start-up time

def _half_cycle_peaks(t, x, hysteresis):
    # A half cycle runs from one hysteresis threshold to the opposite one, so
    # ripple near zero in the steady state cannot add a low peak.
    state = np.zeros(x.size, dtype=int)
    state[x > hysteresis] = 1
    state[x < -hysteresis] = -1
    last_set = np.maximum.accumulate(np.where(state != 0, np.arange(x.size), 0))
    held = state[last_set]
    boundaries = np.flatnonzero(held[1:] != held[:-1]) + 1
    runs = [(start, stop) for start, stop in zip(np.concatenate(([0], boundaries)),
                                                 np.concatenate((boundaries, [x.size])))
            if held[start] != 0]

    # the first and last half cycles are cut by the record ends, so skip them
    magnitude = np.abs(x)
    times, peaks = [], []
    for start, stop in runs[1:-1]:
        index = start + int(np.argmax(magnitude[start:stop]))
        times.append(t[index])
        peaks.append(_peak(t, magnitude, index))
    return np.array(times), np.array(peaks)


def t90(t, vdiff, t_start=0.0, final_window=3e-9, fraction=0.9):
    t, vdiff = _series(t, vdiff, "t", "vdiff")
    t_start = _finite("t_start", t_start)
    fraction = _positive("fraction", fraction)
    if fraction >= 1.0:
        raise MeasurementError(f"fraction must be below 1, got {fraction}")
    if not t[0] <= t_start < t[-1]:
        raise MeasurementError(f"t_start {t_start:.4g} s is outside the record")
    keep = t >= t_start
    t, vdiff = t[keep], vdiff[keep]
    final_t, final_v = _last_window(t, vdiff, final_window, "final_window")

    swing = _swing(final_t, final_v)
    if swing < 0.2:
        raise MeasurementVoid(f"final amplitude {swing:.4g} V is under 0.2 V")
    hysteresis = 0.05 * swing
    centre = _centre(final_t, final_v, hysteresis)

    # envelope
    times, peaks = _half_cycle_peaks(t, vdiff - centre, hysteresis)
    in_final = times >= final_t[0]
    if np.count_nonzero(in_final) < 2:
        raise MeasurementVoid(f"no oscillation in the last {final_window:.4g} s")
    final = float(peaks[in_final].mean())
    if final < 0.2:
        raise MeasurementVoid(f"final amplitude {final:.4g} V is under 0.2 V")
    level = fraction * final

    # last half cycle below the level, interpolated to the next peak
    below = np.flatnonzero(peaks < level)
    if below.size == 0:
        return float(times[0] - t_start)
    last = below[-1]
    if last == peaks.size - 1:
        raise MeasurementVoid(f"envelope does not stay above {level:.4g} V "
                              f"({100 * fraction:.0f} % of {final:.4g} V)")
    share = (level - peaks[last]) / (peaks[last + 1] - peaks[last])
    reached = times[last] + share * (times[last + 1] - times[last])
    return float(reached - t_start)


# tuning range

def band_coverage(bands, low=3.0e9, high=3.4e9):
    low = _positive("low", low)
    high = _positive("high", high)
    if high <= low:
        raise MeasurementError(f"high {high:.6g} Hz must be above low {low:.6g} Hz")
    try:
        pairs = [tuple(band) for band in bands]
    except TypeError:
        raise MeasurementError("bands must be a list of (f_a, f_b) pairs") from None
    if not pairs:
        raise MeasurementError("no bands given")

    intervals = []
    for number, pair in enumerate(pairs):
        if len(pair) != 2:
            raise MeasurementError(f"band {number} has {len(pair)} values, not 2")
        ends = sorted(_positive(f"band {number} frequency", value) for value in pair)
        intervals.append(ends)

    # sweep upwards and keep the widest uncovered stretch
    gap = 0.0
    covered = low
    for start, stop in sorted(intervals):
        if covered >= high:
            break
        if start > covered:
            gap = max(gap, min(start, high) - covered)
        covered = max(covered, stop)
    if covered < high:
        gap = max(gap, high - covered)

    return {
        "f_min_hz": min(start for start, _ in intervals),
        "f_max_hz": max(stop for _, stop in intervals),
        "gap_hz": float(gap),
    }


# noise

def leeson_dbc(f0, offset, q_loaded, noise_factor, amplitude, r_parallel, temp_c):
    f0 = _positive("f0", f0)
    offset = _positive("offset", offset)
    q_loaded = _positive("q_loaded", q_loaded)
    factor = _positive("noise_factor", noise_factor)
    amplitude = _positive("amplitude", amplitude)
    r_parallel = _positive("r_parallel", r_parallel)
    kelvin = _positive("temperature in kelvin", _finite("temp_c", temp_c) + ZERO_CELSIUS)
    if factor < 1.0:
        raise MeasurementError(f"noise_factor must be at least 1, got {factor}")

    power = amplitude ** 2 / (2.0 * r_parallel)
    floor = 2.0 * factor * BOLTZMANN * kelvin / power
    shaping = 1.0 + (f0 / (2.0 * q_loaded * offset)) ** 2
    return float(10.0 * math.log10(floor * shaping))


def noise_factor(total_psd, tank_psd):
    # ngspice gives onoise_* in V/sqrt(Hz) unless sqrnoise is set, so square
    # them before they come here and sum the tank resistors as squares.
    total = _finite("total_psd", total_psd)
    tank = _finite("tank_psd", tank_psd)
    if tank <= 0.0:
        raise MeasurementError(f"tank_psd must be positive, got {tank}")

    # Allow for the 9 digits that wrdata prints. With the tank as the only
    # noise source the two values agree to that precision and may cross.
    if total < tank * (1.0 - 1e-7):
        raise MeasurementError(f"total_psd {total:.6g} is below tank_psd {tank:.6g}")
    return max(total / tank, 1.0)


# tank

def _level_crossing(x, y, level, points, left):
    # root of a parabola through three points, kept inside [x[left], x[left + 1]]
    origin, scale, coefficients = _parabola(x[points], y[points] - level)
    low, high = (x[left] - origin) / scale, (x[left + 1] - origin) / scale
    for root in np.roots(coefficients):
        if abs(root.imag) < 1e-12 and low <= root.real <= high:
            return origin + scale * root.real
    fraction = (level - y[left]) / (y[left + 1] - y[left])
    return x[left] + fraction * (x[left + 1] - x[left])


def loaded_q(freq, magnitude):
    freq, magnitude = _series(freq, magnitude, "freq", "magnitude", allow_complex=True)
    magnitude = np.abs(magnitude)
    if np.any(magnitude <= 0.0):
        raise MeasurementError("|Z| must be positive everywhere")
    top = int(np.argmax(magnitude))
    if top == 0 or top == magnitude.size - 1:
        raise MeasurementError(f"|Z| peaks at the edge of the sweep ({freq[top]:.6g} Hz)")

    # Near a parallel resonance 1/|Z|^2 is close to a parabola in f, so we fit
    # parabolas to it rather than lines to |Z|. That keeps Q within a fraction
    # of a percent with only a few points across the -3 dB width.
    inverse = magnitude ** -2.0
    level = 2.0 * -_peak(freq, -inverse, top)

    # -3 dB points
    left = np.flatnonzero(inverse[:top] > level)
    right = np.flatnonzero(inverse[top:] > level)
    if left.size == 0 or right.size == 0:
        raise MeasurementError("a -3 dB point of |Z| lies outside the sweep")
    low_side = left[-1]
    high_side = top + right[0] - 1
    f_low = _level_crossing(freq, inverse, level, [low_side, low_side + 1, low_side + 2], low_side)
    f_high = _level_crossing(freq, inverse, level, [high_side - 1, high_side, high_side + 1],
                             high_side)

    # the geometric centre is exact for a parallel RLC
    return float(math.sqrt(f_low * f_high) / (f_high - f_low))


# admittance at a port

def resonances(freq, susceptance):
    """Frequencies of the parallel resonances: where B goes from inductive to capacitive."""
    freq, susceptance = _series(freq, susceptance, "freq", "susceptance")
    before, after = susceptance[:-1], susceptance[1:]
    index = np.flatnonzero((before < 0.0) & (after >= 0.0))
    return [float(freq[i] - before[i] * (freq[i + 1] - freq[i]) / (after[i] - before[i]))
            for i in index]


def start_ratio(freq, y_on, y_off):
    """Negative conductance over loss at the running resonance.

    The loss is the port conductance with the tail off (inductors included), and the
    negative conductance is that loss less the net conductance with the tail on, both at
    the frequency where the tail-on susceptance crosses zero.
    """
    freq, y_on = _series(freq, y_on, "freq", "y_on", allow_complex=True)
    _, y_off = _series(freq, y_off, "freq", "y_off", allow_complex=True)
    found = resonances(freq, y_on.imag)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} resonances with the tail on, expected one")
    f0 = found[0]
    loss = float(np.interp(f0, freq, y_off.real))
    if loss <= 0.0:
        raise MeasurementError(f"loss conductance {loss:.4g} S is not positive at {f0:.6g} Hz")
    net = float(np.interp(f0, freq, y_on.real))
    negative = loss - net
    return {"f0_hz": f0, "loss_s": loss, "negative_s": negative, "ratio": negative / loss}


def mode_conductance(freq, y):
    """Conductance at the first parallel resonance of a port, and the least conductance of the sweep.

    A port whose susceptance never crosses zero in the sweep has no mode there to start. Its
    figure is then the least conductance of the sweep, which bounds any mode from below, and
    f_hz is None.
    """
    freq, y = _series(freq, y, "freq", "y", allow_complex=True)
    found = resonances(freq, y.imag)
    g_min = float(y.real.min())
    if not found:
        return {"f_hz": None, "g_s": g_min, "g_min_s": g_min}
    return {"f_hz": found[0], "g_s": float(np.interp(found[0], freq, y.real)), "g_min_s": g_min}


# step response

def overshoot_pct(t, v, t_step, settle_window=None):
    t, v = _series(t, v, "t", "v")
    t_step = _finite("t_step", t_step)
    if not t[0] <= t_step < t[-1]:
        raise MeasurementError(f"t_step {t_step:.4g} s is outside the record "
                               f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    if settle_window is None:
        settle_window = 0.1 * (t[-1] - t[0])
    settle_window = _positive("settle_window", settle_window)
    settle_from = t[-1] - settle_window
    if settle_from <= t_step:
        raise MeasurementError("settle window reaches back to the step")

    initial = v[np.searchsorted(t, t_step, side="right") - 1]
    final = mean_over(t, v, settle_from, t[-1])
    step = final - initial

    settled = v[t >= settle_from]
    ripple = 0.5 * (settled.max() - settled.min())
    if abs(step) < 1e-6 or abs(step) <= ripple:
        raise MeasurementError(f"step of {step:.3g} V is too small to measure "
                               f"(settled ripple {ripple:.3g} V)")

    after = v[t > t_step]
    excursion = float(np.max(np.sign(step) * (after - final)))
    return 100.0 * max(excursion, 0.0) / abs(step)


# averages and corners

def mean_over(t, y, t_from, t_to):
    t, y = _series(t, y, "t", "y")
    t_from = _finite("t_from", t_from)
    t_to = _finite("t_to", t_to)
    if t_to <= t_from:
        raise MeasurementError(f"empty window [{t_from:.4g}, {t_to:.4g}] s")

    # Round-off in a stop time should not fail the call, so allow the window
    # to pass the record ends by a few parts per million.
    slack = 1e-6 * (t[-1] - t[0])
    if t_from < t[0] - slack or t_to > t[-1] + slack:
        raise MeasurementError(f"window [{t_from:.4g}, {t_to:.4g}] s is outside the "
                               f"record [{t[0]:.4g}, {t[-1]:.4g}] s")
    t_from = max(t_from, t[0])
    t_to = min(t_to, t[-1])

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return _integral(times, values) / (t_to - t_from)


def worst(values, kind):
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', got {kind!r}")
    pairs = list(values)
    if not pairs:
        raise MeasurementError("no values given")
    checked = [(label, _finite(f"value for {label}", value)) for label, value in pairs]
    pick = min if kind == "min" else max
    return pick(checked, key=lambda pair: pair[1])


# tuning curves

def _tuning_curve(curve, name):
    try:
        points = sorted((_finite(f"{name} voltage", volts), _positive(f"{name} frequency", freq))
                        for volts, freq in curve)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a list of (volts, hz) pairs") from None
    if len(points) < 2:
        raise MeasurementError(f"{name} has {len(points)} points, need at least 2")
    volts = [point[0] for point in points]
    if len(set(volts)) != len(volts):
        raise MeasurementError(f"{name} repeats a tuning voltage")
    return points


def sign_changes(curve):
    """How often the tuning gain changes sign along one band's curve; a flat step counts as a change."""
    points = _tuning_curve(curve, "curve")
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points, points[1:])]
    return sum(1 for first, second in zip(slopes, slopes[1:]) if first * second <= 0.0)


def tuning_split(curves, centre=0.75):
    """Worst reach of a tuning end from the centre voltage over half the step to the neighbour.

    curves maps each band to its (volts, hz) points. On each side of the centre, the reach is
    how far the end of the curve moves from the band's centre frequency, and the step is the
    distance to the nearest band's centre frequency in the direction that side moves. A band
    with no neighbour in that direction uses its step to the other side.
    """
    centre = _finite("centre", centre)
    if len(curves) < 2:
        raise MeasurementError(f"{len(curves)} bands given, need at least 2")
    points = {band: _tuning_curve(curve, f"band {band}") for band, curve in curves.items()}
    middle = {}
    for band, curve in points.items():
        found = [freq for volts, freq in curve if volts == centre]
        if not found:
            raise MeasurementError(f"band {band} has no point at {centre} V")
        middle[band] = found[0]

    worst_case = None
    for band, curve in points.items():
        above = [freq - middle[band] for other, freq in middle.items()
                 if other != band and freq > middle[band]]
        below = [middle[band] - freq for other, freq in middle.items()
                 if other != band and freq < middle[band]]
        if len(above) + len(below) != len(middle) - 1:
            raise MeasurementError(f"band {band} shares its centre frequency with another band")
        step_up = min(above) if above else min(below)
        step_down = min(below) if below else min(above)
        for side, end in (("low", curve[0]), ("high", curve[-1])):
            if (end[0] < centre) != (side == "low") or end[0] == centre:
                raise MeasurementError(f"band {band} has no point on the {side} side of {centre} V")
            move = end[1] - middle[band]
            step = step_up if move > 0.0 else step_down
            ratio = abs(move) / (0.5 * step)
            if worst_case is None or ratio < worst_case["ratio"]:
                worst_case = {"ratio": ratio, "band": band, "side": side}
    return worst_case


# device voltages

def _netlist_lines(text, path):
    # join continuation lines and drop comments
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_subcircuits(paths):
    """Subcircuits of SPICE files: name -> (ports, [(instance, nets, cell)])."""
    cells = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        current = None
        for number, line in _netlist_lines(text, path):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}:{number}: .subckt inside {current}")
                if len(words) < 2:
                    raise MeasurementError(f"{path}:{number}: .subckt without a name")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                cells[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}:{number}: .ends without .subckt")
                current = None
            elif words[0].startswith("x") and current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise MeasurementError(f"{path}:{number}: instance {words[0]} has no cell")
                cells[current][1].append((words[0], nodes[:-1], nodes[-1]))
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current} has no .ends")
    return cells


def mos_terminals(cells, cell, path, ports):
    """Every MOS under one instance, as {device path: (drain, gate, source, body) node names}.

    ports maps the cell's ports to the node names that they take in the simulator; a net
    that is not a port becomes path.net, as ngspice names it.
    """
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    names, instances = cells[cell]
    if sorted(ports) != sorted(names):
        raise MeasurementError(f"{cell} has ports {names}, got {sorted(ports)}")

    def node(net):
        return ports[net] if net in ports else f"{path}.{net}"

    devices = {}
    for instance, nets, child in instances:
        where = f"{path}.{instance}"
        if child.startswith("sky130_fd_pr__") and ("fet_" in child):
            if len(nets) != 4:
                raise MeasurementError(f"{where} has {len(nets)} terminals, a MOS has 4")
            devices[where] = tuple(node(net) for net in nets)
        elif child in cells:
            child_ports = cells[child][0]
            if len(child_ports) != len(nets):
                raise MeasurementError(f"{where} connects {len(nets)} nets to {child}'s "
                                       f"{len(child_ports)} ports")
            devices.update(mos_terminals(cells, child, where,
                                         {port: node(net) for port, net in zip(child_ports, nets)}))
        elif not child.startswith("sky130_fd_pr__"):
            raise MeasurementError(f"{where} is an instance of {child}, which no file defines")
    return devices


def device_stress(t, voltages, devices):
    """Largest voltage across any two terminals of any device, and the device that sets it.

    voltages maps node names to waveforms on the time grid t; the node 0 is ground.
    """
    t = np.asarray(t, dtype=float)
    if not devices:
        raise MeasurementError("no devices given")
    worst_case = None
    for device, nodes in sorted(devices.items()):
        waves = []
        for name in nodes:
            if name == "0":
                waves.append(np.zeros(t.size))
                continue
            if name not in voltages:
                raise MeasurementError(f"node {name} of {device} is not in the record")
            _, wave = _series(t, voltages[name], "t", f"v({name})")
            waves.append(wave)
        across = np.ptp(np.vstack(waves), axis=0)
        index = int(np.argmax(across))
        if worst_case is None or across[index] > worst_case["volts"]:
            worst_case = {"volts": float(across[index]), "device": device,
                          "time": float(t[index])}
    return worst_case


# running averages

def _cycle_edges(t, vdiff, window, min_cycles):
    keep_t, keep_v = _last_window(t, vdiff, window, "window")
    amplitude = _swing(keep_t, keep_v)
    if amplitude <= 0.0:
        raise MeasurementVoid("no swing in the window")
    hysteresis = 0.2 * amplitude
    edges = _rising_crossings(keep_t, keep_v - _centre(keep_t, keep_v, hysteresis), hysteresis)
    if edges.size - 1 < min_cycles:
        raise MeasurementVoid(f"only {max(edges.size - 1, 0)} full cycles in the last "
                              f"{window:.4g} s, need {min_cycles}")
    return edges


def cycle_means(t, vdiff, signal, window, min_cycles=4):
    """Mean of a signal over each full cycle of the differential in the last window."""
    t, vdiff = _series(t, vdiff, "t", "vdiff")
    _, signal = _series(t, signal, "t", "signal")
    edges = _cycle_edges(t, vdiff, window, min_cycles)
    return np.array([mean_over(t, signal, start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])


def whole_cycles(t, vdiff, window, min_cycles=4):
    """First and last rising edges of the differential in the last window."""
    t, vdiff = _series(t, vdiff, "t", "vdiff")
    edges = _cycle_edges(t, vdiff, window, min_cycles)
    return float(edges[0]), float(edges[-1])


def net_current(t, current, voltage, capacitance, t_from, t_to):
    """Mean current into a node less what charged its linear capacitance over the window.

    A node that still drifts by a millivolt carries microamps into a few picofarads, so the
    charge C * (v(t_to) - v(t_from)) is taken out rather than left to the average.
    """
    t, current = _series(t, current, "t", "current")
    _, voltage = _series(t, voltage, "t", "voltage")
    capacitance = _finite("capacitance", capacitance)
    if capacitance < 0.0:
        raise MeasurementError(f"capacitance must not be negative, got {capacitance}")
    mean = mean_over(t, current, t_from, t_to)
    charge = capacitance * (np.interp(t_to, t, voltage) - np.interp(t_from, t, voltage))
    return float(mean - charge / (t_to - t_from))


# kicked start

def quiet_before(t, vdiff, t_from, t_kick, limit=10e-6):
    """Largest differential between t_from and the kick; the start is void above the limit."""
    t, vdiff = _series(t, vdiff, "t", "vdiff")
    t_from = _finite("t_from", t_from)
    t_kick = _finite("t_kick", t_kick)
    limit = _positive("limit", limit)
    if not t[0] <= t_from < t_kick <= t[-1]:
        raise MeasurementError(f"window [{t_from:.4g}, {t_kick:.4g}] s is outside the record "
                               f"or empty")
    inside = (t >= t_from) & (t <= t_kick)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points before the kick")
    largest = float(np.max(np.abs(vdiff[inside])))
    if largest > limit:
        raise MeasurementVoid(f"seeded start: {1e6 * largest:.3g} uV across the tank before "
                              f"the kick (limit {1e6 * limit:.3g} uV)")
    return largest


def worse_start(times, max_spread=0.5e-9):
    """Later of the start-up times of the two kick polarities; void when they disagree."""
    pairs = list(times)
    if len(pairs) != 2:
        raise MeasurementError(f"need the times of two kick polarities, got {len(pairs)}")
    max_spread = _positive("max_spread", max_spread)
    label, later = worst(pairs, "max")
    _, earlier = worst(pairs, "min")
    if later - earlier > max_spread:
        raise MeasurementVoid(f"kick polarities disagree by {1e9 * (later - earlier):.3g} ns "
                              f"(limit {1e9 * max_spread:.3g} ns), so the start was seeded "
                              "before the kick")
    return label, later


# divided clock

def phase_drift_deg(t, fast, slow, ratio=2, window=10e-9, min_edges=4):
    """Wander of the slow clock's rising edges against every ratio-th cycle of the fast one.

    Each slow edge is placed on the fast clock's edge count by interpolation; a divider locked
    to the fast clock lands on the same fraction of a divided period every time, so the spread
    of that fraction over the window, in degrees of the divided period, is the drift.
    """
    t, fast = _series(t, fast, "t", "fast")
    _, slow = _series(t, slow, "t", "slow")
    if not isinstance(ratio, int) or ratio < 1:
        raise MeasurementError(f"ratio must be a whole number of at least 1, got {ratio!r}")
    keep_t, keep_fast = _last_window(t, fast, window, "window")
    keep_slow = slow[t >= keep_t[0]]

    edges = []
    for name, x in (("fast", keep_fast), ("slow", keep_slow)):
        amplitude = _swing(keep_t, x)
        if amplitude <= 0.0:
            raise MeasurementVoid(f"the {name} clock does not swing in the window")
        hysteresis = 0.2 * amplitude
        edges.append(_rising_crossings(keep_t, x - _centre(keep_t, x, hysteresis), hysteresis))
    fast_edges, slow_edges = edges
    slow_edges = slow_edges[(slow_edges >= fast_edges[0]) & (slow_edges <= fast_edges[-1])] \
        if fast_edges.size else slow_edges[:0]
    if slow_edges.size < min_edges:
        raise MeasurementVoid(f"only {slow_edges.size} divided edges inside the window, "
                              f"need {min_edges}")

    count = np.interp(slow_edges, fast_edges, np.arange(fast_edges.size, dtype=float))
    steps = np.diff(count) / ratio
    if np.any(np.abs(steps - 1.0) > 0.25):
        raise MeasurementVoid(f"the slow clock is not the fast one divided by {ratio}: "
                              f"{steps.min():.3g} to {steps.max():.3g} divided periods "
                              "between its edges")
    offset = count / ratio - np.arange(slow_edges.size)
    offset = offset - offset[0]
    offset = offset - np.round(offset)
    return float(360.0 * (offset.max() - offset.min()))


# tank bias

def supply_slope(supply, value):
    """Least-squares slope of a bias voltage against the supply over a DC sweep, in V/V."""
    supply, value = _series(supply, value, "supply", "value")
    return float(np.polyfit(supply, value, 1)[0])


def at_sweep_zero(sweep, value, tolerance=1e-9):
    """The value at the sweep point where the swept offset is zero."""
    sweep, value = _series(sweep, value, "sweep", "value")
    index = int(np.argmin(np.abs(sweep)))
    if abs(sweep[index]) > tolerance:
        raise MeasurementError(f"the sweep has no point at zero (nearest {sweep[index]:.4g})")
    return float(value[index])


def junction_forward(t, anode, cathode, window):
    """Forward bias of a junction over the last window: the largest and the mean of anode less cathode."""
    t, anode = _series(t, anode, "t", "anode")
    _, cathode = _series(t, cathode, "t", "cathode")
    keep_t, keep_anode = _last_window(t, anode, window, "window")
    bias = keep_anode - cathode[t >= keep_t[0]]
    return {"max": float(bias.max()), "mean": float(_time_mean(keep_t, bias))}


def flat_node(node, instance):
    """The node as the flat extraction of instance names it: inner x1.n becomes x1_n."""
    if not node.startswith(instance + "."):
        return node
    inner = node[len(instance) + 1:]
    if not inner:
        raise MeasurementError(f"empty node name under {instance}")
    return f"{instance}.{inner.replace('.', '_')}"


# frequency modulation by a bias node

def sensitivity(f_up, f_down, v_up, v_down, min_step=1e-3):
    """Hz per volt from two runs with the node moved both ways."""
    step = _finite("v_up", v_up) - _finite("v_down", v_down)
    if abs(step) < _positive("min_step", min_step):
        raise MeasurementError(f"the node moved only {step:.3g} V between the two runs")
    return (_finite("f_up", f_up) - _finite("f_down", f_down)) / step


def fm_dbc(gains, densities, offset):
    """Phase noise in dBc/Hz at offset from noise voltages that move the frequency.

    gains in Hz/V, densities one-sided in V/sqrt(Hz). The sources are added as amplitudes,
    because nodes fed from one reference can be correlated, so the figure is an upper bound.
    """
    gains, densities = list(gains), list(densities)
    if not gains or len(gains) != len(densities):
        raise MeasurementError("fm_dbc needs one density for each gain")
    offset = _positive("offset", offset)
    deviation = 0.0
    for gain, density in zip(gains, densities):
        deviation += abs(_finite("gain", gain)) * _positive("density", density)
    return float(10.0 * math.log10(deviation ** 2 / (2.0 * offset ** 2)))


def power_sum_dbc(*levels):
    """Sum of uncorrelated noise levels given in dB."""
    if not levels:
        raise MeasurementError("power_sum_dbc needs at least one level")
    return float(10.0 * math.log10(sum(10.0 ** (_finite("level", level) / 10.0) for level in levels)))
