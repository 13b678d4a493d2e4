#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_figures.py  measurements of the real-number model bench
# ------------------------------------------------------------------------------

import bisect
import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import eye  # noqa: E402

PATTERN = 127


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Scale and the named columns of an ngspice wrdata file.

    The file holds one header line of vector names (wr_vecnames), then rows of
    numbers. A complex vector takes two columns, real and imaginary, which are
    returned as one complex column when its name is given with a leading '~'.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError("cannot read %s: %s" % (path.name, error))
    if not lines:
        raise FigureError("%s is empty" % path.name)
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise FigureError("%s line %d has %d fields, header has %d"
                              % (path.name, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError("%s line %d is not numeric" % (path.name, number))
        if any(not math.isfinite(value) for value in values):
            raise FigureError("%s line %d holds nan or inf" % (path.name, number))
        rows.append(values)
    if len(rows) < 2:
        raise FigureError("%s holds too few rows" % path.name)

    scale = [row[0] for row in rows]
    columns = []
    for name in names:
        wanted = name.lstrip("~").lower()
        if wanted not in header:
            raise FigureError("%s lacks %s (has %s)" % (path.name, wanted, " ".join(header)))
        index = header.index(wanted)
        if name.startswith("~"):
            if index + 1 >= len(header) or header[index + 1] != wanted:
                raise FigureError("%s holds %s as a real vector" % (path.name, wanted))
            columns.append([complex(row[index], row[index + 1]) for row in rows])
        else:
            columns.append([row[index] for row in rows])
    return scale, columns


def read_samples(path):
    """Model samples by tag: time (s), out, vagc and decision, in time order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError("cannot read %s: %s" % (path.name, error))
    traces = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 5:
            raise FigureError("%s line %d has %d fields, not 5" % (path.name, number, len(fields)))
        try:
            tag = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FigureError("%s line %d is not numeric" % (path.name, number))
        if any(not math.isfinite(value) for value in values):
            raise FigureError("%s line %d holds nan or inf" % (path.name, number))
        trace = traces.setdefault(tag, ([], [], [], []))
        if trace[0] and values[0] * 1e-9 <= trace[0][-1]:
            raise FigureError("%s line %d goes back in time" % (path.name, number))
        trace[0].append(values[0] * 1e-9)
        for column, value in zip(trace[1:], values[1:]):
            column.append(value)
    if not traces:
        raise FigureError("%s holds no samples" % path.name)
    return traces


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def pattern_swing(time, value, start, stop):
    """Peak-to-peak swing between the 5th and 95th percentiles, as the eye bench."""
    if start < time[0] or stop > time[-1]:
        raise FigureError("the window %.4g to %.4g s is not inside the wave" % (start, stop))
    step = (stop - start) / (PATTERN * 64)
    try:
        _, swing = eye.mid_level(time, value, start, stop, step)
    except eye.MeasureError as error:
        raise FigureError(str(error))
    return swing


def window_mean(time, value, start, stop):
    if start < time[0] or stop > time[-1]:
        raise FigureError("the window %.4g to %.4g s is not inside the wave" % (start, stop))
    return eye.window_mean(time, value, start, stop, (stop - start) / 512)


def settle_time(time, value, origin, stop, band, window):
    """Time from origin until the running mean stays within band of its final value.

    The final value is the mean over the last window before stop.
    """
    if not band > 0:
        raise FigureError("the settling band must be positive")
    inside = min(len(time), bisect.bisect_right(time, stop) + 1)
    trace_time, trace_value = time[:inside], value[:inside]
    if not trace_time or origin < trace_time[0] or stop - window <= origin:
        raise FigureError("no room for settling between %.4g and %.4g s" % (origin, stop))
    final = window_mean(trace_time, trace_value, stop - window, stop)
    try:
        return eye.settling(trace_time, trace_value, origin, final, band, window, window / 16)
    except eye.MeasureError as error:
        raise FigureError(str(error))


def decision_pwd(time, decision, bits, period, start):
    """PWD in % UI of the last pattern at the decision sliced at 0 V, None if closed."""
    try:
        errors, delay, _ = eye.best_phase(time, decision, 0.0, bits, period, start, 4 * period)
        pwd = eye.pulse_width_distortion(time, decision, 0.0, bits, period, start,
                                         delay - 0.5 * period)
    except eye.MeasureError as error:
        raise FigureError(str(error))
    return errors, pwd


# ------------------------------------------------------------------------------
# Block characterisation
# ------------------------------------------------------------------------------

def zero_crossing(xs, ys):
    """x where y first changes sign, interpolated linearly."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FigureError("need two or more points of equal count")
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if y0 == 0:
            return x0
        if (y0 < 0) != (y1 < 0) or y1 == 0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    raise FigureError("no sign change between %.4g and %.4g" % (xs[0], xs[-1]))


def interpolate(xs, ys, x):
    """y at x, linear between points, xs rising."""
    if len(xs) != len(ys) or len(xs) < 2 or not xs[0] <= x <= xs[-1]:
        raise FigureError("%.4g lies outside %.4g to %.4g" % (x, xs[0], xs[-1]))
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FigureError("the points do not rise")


def level_crossing(xs, ys, level):
    """First x where y reaches level, interpolated linearly."""
    return zero_crossing(xs, [y - level for y in ys])


def corner_frequency(frequencies, gains, reference, side):
    """Frequency where |gain| falls 3 dB below reference, above or below it.

    side is "high" for the upper corner (searched upward from the reference
    frequency) or "low" for the lower corner (searched downward).
    """
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise FigureError("too few points for a corner")
    level = abs(reference) / math.sqrt(2.0)
    order = range(len(frequencies)) if side == "high" else range(len(frequencies) - 1, -1, -1)
    order = list(order)
    peak = max(range(len(gains)), key=lambda k: abs(gains[k]))
    start = order.index(peak)
    for a, b in zip(order[start:], order[start + 1:]):
        ma, mb = abs(gains[a]), abs(gains[b])
        if ma >= level > mb:
            la, lb = math.log10(frequencies[a]), math.log10(frequencies[b])
            share = (ma - level) / (ma - mb)
            return 10 ** (la + share * (lb - la))
    raise FigureError("no %s corner within the sweep" % side)


def second_order(frequencies, response, ceiling):
    """Natural frequency and Q of a low-pass pole pair from its AC response.

    The natural frequency is where the phase has turned 90 degrees from the
    lowest frequency, and Q is the gain there over the gain at the lowest
    frequency. A response that turns less within the sweep, or whose
    frequency lies above ceiling, gives the ceiling with a Q of 0.5.
    """
    if len(frequencies) != len(response) or len(frequencies) < 3:
        raise FigureError("too few points for a pole pair")
    if response[0] == 0:
        raise FigureError("no response at the lowest frequency")
    turned = [-math.degrees(cmath.phase(value / response[0])) for value in response]
    for k in range(1, len(frequencies)):
        if turned[k] >= 90.0 > turned[k - 1]:
            share = (90.0 - turned[k - 1]) / (turned[k] - turned[k - 1])
            lf = math.log10(frequencies[k - 1]) + share * (math.log10(frequencies[k]) - math.log10(frequencies[k - 1]))
            magnitude = abs(response[k - 1]) + share * (abs(response[k]) - abs(response[k - 1]))
            natural = 10 ** lf
            if natural > ceiling:
                break
            return natural, max(0.5, magnitude / abs(response[0]))
    return ceiling, 0.5


def fast_release(levels, currents):
    """Trip (V) and sink (A) of the fast release from the hold current against pk - ref.

    The sink is the rise of the current from the lowest level to the highest,
    and the trip is where half of it is reached.
    """
    if len(levels) != len(currents) or len(levels) < 3:
        raise FigureError("need three or more points of equal count")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise FigureError("the levels must rise")
    extra = [current - currents[0] for current in currents]
    sink = extra[-1]
    if not sink > 0:
        raise FigureError("the hold current does not rise with pk - ref")
    return level_crossing(levels, extra, 0.5 * sink), sink


# ------------------------------------------------------------------------------
# Detector waveforms and follower law
# ------------------------------------------------------------------------------

def sampled(points, step, stop):
    """A PWL wave sampled every step from step to stop."""
    if len(points) < 2 or any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise FigureError("a PWL wave needs two or more points in time order")
    wave, index = [], 0
    for n in range(int(round(stop / step))):
        t = (n + 1) * step
        while index < len(points) - 2 and points[index + 1][0] <= t:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        wave.append(v0 if t <= t0 else v1 if t >= t1 or t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return wave


def low_pass(wave, step, taus):
    """The wave through one-pole low-passes in turn, starting settled."""
    if not wave or any(not tau > 0 for tau in taus):
        raise FigureError("need samples and positive time constants")
    for tau in taus:
        share = 1.0 - math.exp(-step / tau)
        level, out = wave[0], []
        for value in wave:
            level += (value - level) * share
            out.append(level)
        wave = out
    return wave


def table_value(first, step, values, x):
    """Linear look-up on a uniform axis, held at its ends, as in the model."""
    if len(values) < 2 or not step > 0:
        raise FigureError("a table needs two or more points and a positive step")
    position = min(max((x - first) / step, 0.0), len(values) - 1.0)
    index = min(int(position), len(values) - 2)
    share = position - index
    return values[index] + share * (values[index + 1] - values[index])


def table_slope(first, step, values, x):
    """Slope of a uniform table at x, from the points either side."""
    return (table_value(first, step, values, x + step) - table_value(first, step, values, x - step)) / (2 * step)


def drive_for_swing(first, step, values, swing):
    """Peak-to-peak drive about zero whose table values differ by swing."""
    def span(drive):
        return abs(table_value(first, step, values, drive / 2) - table_value(first, step, values, -drive / 2))
    if swing == 0:
        return 0.0
    low, high = 0.0, 2.0 * min(-first, first + step * (len(values) - 1))
    if not 0 < swing < span(high):
        raise FigureError("a swing of %.4g V lies outside the table" % swing)
    for _ in range(40):
        middle = 0.5 * (low + high)
        if span(middle) < swing:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def thinned(points, tolerance):
    """PWL points with those dropped that a straight line passes within tolerance."""
    if len(points) < 3:
        return list(points)
    kept, last = [points[0]], 0
    for k in range(2, len(points)):
        (t0, v0), (t1, v1) = points[last], points[k]
        for t, v in points[last + 1:k]:
            if abs(v0 + (v1 - v0) * (t - t0) / (t1 - t0) - v) > tolerance:
                last = k - 1
                kept.append(points[last])
                break
    kept.append(points[-1])
    return kept


def follower_rate(gates, level, bleed, slope):
    """Mean charging rate (V/s) of the model's follower held at level, over its gate."""
    if not gates:
        raise FigureError("no gate samples")
    return sum(bleed * (math.exp(min((gate - level) / slope, 30.0)) - 1.0) for gate in gates) / len(gates)


def fit_follower_slope(gates, levels, bleed, low=0.005, high=0.5):
    """Exponential slope at which the model's followers, each held at its
    level over its gate wave, charge as much as they bleed."""
    if len(gates) != len(levels) or not gates or not bleed > 0:
        raise FigureError("need one level for each gate wave and a positive bleed")

    def rate(slope):
        return sum(follower_rate(gate, level, bleed, slope) for gate, level in zip(gates, levels))
    if not rate(low) > 0 > rate(high):
        raise FigureError("no slope between %.3g and %.3g V balances the followers" % (low, high))
    for _ in range(40):
        middle = math.sqrt(low * high)
        if rate(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def amplitude_error_db(model, transistors):
    """Worst |20 log10(model / transistors)| over the levels, and its level."""
    if not transistors or set(model) != set(transistors):
        raise FigureError("model and transistors must cover the same levels")
    worst, where = -1.0, None
    for level in sorted(transistors):
        a, b = model[level], transistors[level]
        if not (a > 0 and b > 0):
            raise FigureError("non-positive amplitude at %.4g A" % level)
        error = abs(20.0 * math.log10(a / b))
        if error > worst:
            worst, where = error, level
    return worst, where


def sensitivity(noise_rms, q=6.0, extinction_db=11.0, responsivity=0.9):
    """Average optical power in dBm, and the p-p current, for BER at q.

    The noise is taken equal on ones and zeros, so the p-p current is 2 q
    times the rms noise.
    """
    if not noise_rms > 0 or not q > 0 or not responsivity > 0 or not extinction_db > 0:
        raise FigureError("noise, Q, responsivity and extinction must be positive")
    ratio = 10.0 ** (extinction_db / 10.0)
    swing = 2.0 * q * noise_rms
    average = swing * (ratio + 1.0) / (2.0 * (ratio - 1.0))
    return 10.0 * math.log10(average / responsivity / 1e-3), swing


def dynamic_range_db(overload_swing, sensitivity_swing):
    """Overload over sensitivity in optical dB, at one extinction ratio."""
    if not overload_swing > 0 or not sensitivity_swing > 0:
        raise FigureError("swings must be positive")
    return 10.0 * math.log10(overload_swing / sensitivity_swing)
