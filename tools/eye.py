#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# eye.py  bit errors, pulse-width distortion and settling of a PRBS run
# ------------------------------------------------------------------------------
"""Judges the last PRBS7 pattern of a transient against the sent bits.

The wave file is ngspice wrdata output with wr_singlescale and wr_vecnames
set: one header line of vector names, then one row of numbers per time point.
The bits file is the JSON that tools/prbs.py writes beside the stimulus.

With --diff the bits are decided where the limiting amplifier decides, on
its differential output sliced at 0 V. The single-ended output, sliced at the
middle of its own last pattern, is then reported under the *_recentred names.

With --ready the errors are also counted from the first rise of ready to the
end of the wave, at the phase found on the last pattern. The level of out at
ready is its mean over the pattern that ends at the rise, taken against the
pattern that ends 3 us later as in the wake bench. Its wander is the largest
distance of any pattern mean after the rise from the mean of the last pattern.
"""

import argparse
import bisect
import json
import math
import os
import sys

PATTERN       = 127
STEPS_PER_BIT = 64
READY_LATE    = 3e-6


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_wave(path, columns):
    """Time and the named columns of a wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read wave file: %s" % error)
    if not header or header[0].lower() != "time":
        raise MeasureError("wave file has no 'time' header")
    names = [name.lower() for name in header]
    try:
        indices = [names.index(column.lower()) for column in columns]
    except ValueError:
        raise MeasureError("wave file lacks one of %s (has %s)" % (columns, header))
    time = []
    values = [[] for _ in columns]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError("line %d has %d fields, header has %d" % (number, len(row), len(header)))
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise MeasureError("line %d is not numeric" % number)
        if any(math.isnan(x) or math.isinf(x) for x in numbers):
            raise MeasureError("line %d holds nan or inf" % number)
        if time and numbers[0] <= time[-1]:
            continue
        time.append(numbers[0])
        for column, index in zip(values, indices):
            column.append(numbers[index])
    if len(time) < 16:
        raise MeasureError("wave file has too few points")
    return time, values


def read_record(path):
    """Sent bits, bit period, first bit edge and inserted runs of a bits file."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        bits = [int(bit) for bit in record["bits"]]
        period = float(record["bit_period"])
        start = float(record["start"])
        runs = [(int(run["first_bit"]), int(run["last_bit"]), int(run["value"]))
                for run in record.get("runs", [])]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError("cannot read bits file: %s" % error)
    inserted = 0
    for first, last, value in runs:
        if not 0 <= first <= last < len(bits) or any(bits[k] != value for k in range(first, last + 1)):
            raise MeasureError("bits file holds a run that its bits do not show")
        inserted += last - first + 1
    prbs_bits = len(bits) - inserted
    if prbs_bits < PATTERN or prbs_bits % PATTERN or set(bits) - {0, 1} or period <= 0:
        raise MeasureError("bits file does not hold whole PRBS7 patterns")
    return bits, period, start, runs


def read_bits(path):
    bits, period, start, _ = read_record(path)
    return bits, period, start


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def value_at(time, value, t):
    if t < time[0] or t > time[-1]:
        raise MeasureError("time %.4g s lies outside the wave (%.4g to %.4g s)" % (t, time[0], time[-1]))
    index = bisect.bisect_right(time, t)
    if index >= len(time):
        return value[-1]
    left = index - 1
    span = time[index] - time[left]
    return value[left] + (value[index] - value[left]) * (t - time[left]) / span


def resample(time, value, start, stop, step):
    count = int(round((stop - start) / step))
    return [value_at(time, value, start + k * step) for k in range(count + 1)]


def percentile(samples, share):
    ordered = sorted(samples)
    return ordered[min(len(ordered) - 1, max(0, int(share * (len(ordered) - 1))))]


def mid_level(time, value, start, stop, step):
    samples = resample(time, value, start, stop, step)
    low, high = percentile(samples, 0.05), percentile(samples, 0.95)
    if high - low <= 0:
        raise MeasureError("the output does not move over the last pattern")
    return 0.5 * (low + high), high - low


def crossings(time, value, level, start, stop):
    """Interpolated crossings of level as (time, +1 rising or -1 falling)."""
    found = []
    first = max(1, bisect.bisect_left(time, start))
    for index in range(first, len(time)):
        if time[index] > stop:
            break
        before, after = value[index - 1] - level, value[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            at = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((at, 1 if after >= 0 else -1))
    return found


def first_rise(time, value, level):
    for at, sense in crossings(time, value, level, time[0], time[-1]):
        if sense > 0:
            return at
    return None


def peak_to_peak(time, value, start, stop):
    """Span of the wave points between start and stop, ends interpolated."""
    inside = [v for t, v in zip(time, value) if start < t < stop]
    inside += [value_at(time, value, start), value_at(time, value, stop)]
    return max(inside) - min(inside)


# ------------------------------------------------------------------------------
# Bit errors at the best phase
# ------------------------------------------------------------------------------

def bit_errors(time, value, level, bits, period, start, delay, indices):
    """Those of indices whose decision at delay after their edge is wrong."""
    return [k for k in indices
            if (value_at(time, value, start + k * period + delay) > level) != bool(bits[k])]


def errors_at(time, value, level, bits, period, start, delay, first=None):
    first = len(bits) - PATTERN if first is None else first
    return len(bit_errors(time, value, level, bits, period, start, delay,
                          range(first, first + PATTERN)))


def best_phase(time, value, level, bits, period, start, max_latency, first=None):
    """Errors at the eye's centre, that delay, and the width of the open eye.

    The pattern judged starts at bit first, by default the last pattern. The
    phase is chosen on the distance from either polarity, so a signal of the
    wrong sense reads as nearly every bit in error instead of slipping by a
    few bits to a chance agreement of about half the pattern.
    """
    first = len(bits) - PATTERN if first is None else first
    if not 0 <= first <= len(bits) - PATTERN:
        raise MeasureError("no whole pattern starts at bit %d" % first)
    step = period / STEPS_PER_BIT
    last = start + (first + PATTERN) * period
    tries = []
    counts = {}
    delay = 0.0
    while delay <= max_latency and last + delay - period <= time[-1]:
        count = errors_at(time, value, level, bits, period, start, delay, first)
        counts[delay] = count
        tries.append((delay, min(count, PATTERN - count)))
        delay += step
    if not tries:
        raise MeasureError("the wave ends before the pattern judged")
    _, centre, width = centre_of_fewest(tries)
    errors = counts[centre]
    if errors:
        width = 0
    return errors, centre, width * step


def decided_between(time, bits, period, start, delay, begin, end):
    """Indices of the bits decided after begin and no later than end or the wave's end."""
    stop = min(end, time[-1])
    return [k for k in range(len(bits)) if begin < start + k * period + delay <= stop]


def centre_of_fewest(tries):
    """Fewest errors, the delay at the middle of its widest run, and that run's length."""
    fewest = min(count for _, count in tries)
    best_run, run = [], []
    for delay, count in tries:
        if count == fewest:
            run.append(delay)
            if len(run) > len(best_run):
                best_run = list(run)
        else:
            run = []
    return fewest, best_run[len(best_run) // 2], len(best_run)


# ------------------------------------------------------------------------------
# Pulse-width distortion
# ------------------------------------------------------------------------------

def pulse_width_distortion(time, value, level, bits, period, start, latency):
    """|mean width error of ones - that of zeros| / 2, in % of a unit interval.

    Returns None where a sent transition has no received crossing of its sense
    within half a unit interval, which is a closed eye.
    """
    first = len(bits) - PATTERN
    edges = []
    for k in range(first, len(bits)):
        if bits[k] != bits[k - 1]:
            edges.append((k, 1 if bits[k] else -1))
    seen = crossings(time, value, level,
                     start + first * period + latency - period,
                     start + len(bits) * period + latency + period)
    matched = []
    for k, sense in edges:
        expected = start + k * period + latency
        near = [at for at, kind in seen if kind == sense and abs(at - expected) < 0.5 * period]
        if len(near) != 1:
            return None
        matched.append((k, sense, near[0]))
    ones, zeros = [], []
    for (k0, sense, t0), (k1, _, t1) in zip(matched, matched[1:]):
        error = (t1 - t0) - (k1 - k0) * period
        (ones if sense > 0 else zeros).append(error)
    if not ones or not zeros:
        raise MeasureError("the last pattern has no whole runs")
    mean_ones = sum(ones) / len(ones)
    mean_zeros = sum(zeros) / len(zeros)
    return 100.0 * abs(mean_ones - mean_zeros) / 2.0 / period


# ------------------------------------------------------------------------------
# Slow control voltage
# ------------------------------------------------------------------------------

def window_mean(time, value, start, stop, step):
    samples = resample(time, value, start, stop, step)
    return sum(samples) / len(samples)


def settling(time, value, origin, final, band, window, step):
    """Time from origin until the running mean over window stays within band of final."""
    half = window / 2.0
    t = max(origin, time[0] + half)
    stop = time[-1] - half
    if t > stop:
        raise MeasureError("the wave is shorter than one averaging window")
    last_out = None
    while t <= stop:
        if abs(window_mean(time, value, t - half, t + half, window / 32.0) - final) > band:
            last_out = t
        t += step
    if last_out is None:
        return 0.0
    return last_out + step - origin


def averaged_ripple(time, value, start, stop, period):
    """Peak-to-peak of the one-bit running mean over the windows inside start to stop."""
    samples = resample(time, value, start, stop, period / STEPS_PER_BIT)
    if len(samples) <= STEPS_PER_BIT:
        raise MeasureError("the span is shorter than one bit")
    total = sum(samples[:STEPS_PER_BIT])
    means = [total]
    for k in range(STEPS_PER_BIT, len(samples)):
        total += samples[k] - samples[k - STEPS_PER_BIT]
        means.append(total)
    return (max(means) - min(means)) / STEPS_PER_BIT


# ------------------------------------------------------------------------------
# Isolated bits
# ------------------------------------------------------------------------------

def isolated_share(time, value, bits, period, start, delay):
    """Least isolated-bit amplitude over the mean swing of the last pattern, in %.

    The amplitude is taken in the sense of the bit, so an isolated bit pulled
    the wrong way by its neighbours reads negative instead of as a small
    positive step.
    """
    first = len(bits) - PATTERN
    samples = {k: value_at(time, value, start + k * period + delay)
               for k in range(max(first - 1, 0), len(bits))}
    ones = [samples[k] for k in range(first, len(bits)) if bits[k]]
    zeros = [samples[k] for k in range(first, len(bits)) if not bits[k]]
    swing = sum(ones) / len(ones) - sum(zeros) / len(zeros)
    if swing == 0:
        raise MeasureError("the ones and zeros of the last pattern sit at one level")
    amplitudes = []
    for k in range(max(first, 1), len(bits) - 1):
        if bits[k - 1] == bits[k + 1] != bits[k]:
            sense = 1.0 if bits[k] else -1.0
            amplitudes.append(sense * (samples[k] - 0.5 * (samples[k - 1] + samples[k + 1])))
    if not amplitudes:
        raise MeasureError("the last pattern holds no isolated bit")
    return 100.0 * min(amplitudes) / abs(swing)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def eye_figures(time, value, level, bits, period, start, args, suffix=""):
    errors, delay, opening = best_phase(time, value, level, bits, period, start, args.max_latency)
    figures = [("errors" + suffix, errors), ("eye_open" + suffix + "_ui", opening / period)]
    if args.pwd:
        latency = delay - 0.5 * period
        pwd = pulse_width_distortion(time, value, level, bits, period, start, latency)
        if pwd is None:
            figures.append(("eye_closed" + suffix, 1))
            pwd = 100.0
        figures.append(("pwd" + suffix + "_pct", pwd))
    return figures, delay


def supply(args):
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("no supply voltage given")
    return vdd


def ready_time(time, ready, vdd):
    rise = first_rise(time, ready, 0.5 * vdd)
    if rise is None:
        raise MeasureError("ready never rises through half of vdd")
    return rise


def errors_after_ready(time, decision, level, ready, bits, period, start, delay, vdd):
    rise = ready_time(time, ready, vdd)
    decided = decided_between(time, bits, period, start, delay, rise, time[-1])
    if not decided:
        raise MeasureError("no bit is decided after ready rises at %.4g s" % rise)
    return len(bit_errors(time, decision, level, bits, period, start, delay, decided))


def ready_error(time, out, ready, period, vdd):
    """|mean of out over the pattern ending at ready - that ending READY_LATE later|."""
    rise = ready_time(time, ready, vdd)
    window = PATTERN * period
    step = period / STEPS_PER_BIT
    if rise - window < time[0]:
        raise MeasureError("the pattern before ready at %.4g s starts before the wave" % rise)
    if rise + READY_LATE > time[-1]:
        raise MeasureError("the wave ends before %.4g s, 3 us after ready" % (rise + READY_LATE))
    at_ready = window_mean(time, out, rise - window, rise, step)
    late = window_mean(time, out, rise + READY_LATE - window, rise + READY_LATE, step)
    return abs(at_ready - late)


def ready_wander(time, out, ready, bits, period, start, vdd):
    """Largest distance of a pattern mean of out after ready from that of the last pattern."""
    rise = ready_time(time, ready, vdd)
    window = PATTERN * period
    step = period / STEPS_PER_BIT
    last = start + len(bits) * period
    count = int(math.floor((min(last, time[-1]) - window - rise) / period)) + 1
    if count < 1:
        raise MeasureError("no whole pattern fits between ready at %.4g s and the last bit" % rise)
    final = window_mean(time, out, last - window, last, step)

    # Resample once and slide by one bit, because a window_mean per window would
    # resample the run several hundred times. Each window holds the samples
    # that window_mean would take.
    samples = resample(time, out, rise, rise + (count - 1) * period + window, step)
    sums = [0.0]
    for sample in samples:
        sums.append(sums[-1] + sample)
    span = PATTERN * STEPS_PER_BIT + 1
    means = [(sums[k * STEPS_PER_BIT + span] - sums[k * STEPS_PER_BIT]) / span
             for k in range(count)]
    return max(abs(mean - final) for mean in means)


def measure(args):
    if (args.ripple or args.ceiling) and not args.vagc:
        raise MeasureError("--ripple and --ceiling need --vagc")
    names = ["out"]
    columns = [args.out]
    for name, column in (("diff", args.diff), ("vagc", args.vagc), ("ready", args.ready),
                         ("ceiling", args.ceiling)):
        if column:
            names.append(name)
            columns += list(column) if name == "diff" else [column]
    time, values = read_wave(args.wave, columns)
    if args.diff:
        values = values[:1] + [[p - n for p, n in zip(values[1], values[2])]] + values[3:]
    wave = dict(zip(names, values))
    out = wave["out"]
    bits, period, start = read_bits(args.bits)
    step = period / STEPS_PER_BIT
    window = PATTERN * period
    first = start + (len(bits) - PATTERN) * period
    last = start + len(bits) * period

    level, swing = mid_level(time, out, first, last, step)
    figures = [("swing_mv", 1e3 * swing)]
    if args.diff:
        decision, decision_level = wave["diff"], 0.0
        found, delay = eye_figures(time, decision, 0.0, bits, period, start, args)
        figures += found
        found, out_delay = eye_figures(time, out, level, bits, period, start, args, "_recentred")
        figures += found
    else:
        decision, decision_level = out, level
        found, delay = eye_figures(time, out, level, bits, period, start, args)
        figures += found
        out_delay = delay

    if args.ready:
        ready, vdd = wave["ready"], supply(args)
        errors = errors_after_ready(time, decision, decision_level, ready,
                                    bits, period, start, delay, vdd)
        figures.append(("errors_ready", errors))
        figures.append(("ready_error_mv", 1e3 * ready_error(time, out, ready, period, vdd)))
        wander = ready_wander(time, out, ready, bits, period, start, vdd)
        figures.append(("ready_wander_mv", 1e3 * wander))

    if args.isolated:
        figures.append(("isolated_pct", isolated_share(time, out, bits, period, start, out_delay)))

    if len(bits) >= 2 * PATTERN:
        final = window_mean(time, out, last - window, last, step)
        before = window_mean(time, out, last - 2 * window, last - window, step)
        figures.append(("out_drift_mv", 1e3 * abs(final - before)))

    if args.vagc:
        vagc = wave["vagc"]
        vdd = supply(args)
        final = window_mean(time, vagc, last - window, last, step)
        before = window_mean(time, vagc, last - 2 * window, last - window, step)
        figures.append(("agc_drift_pct", 100.0 * abs(final - before) / vdd))
        figures.append(("vagc_final_mv", 1e3 * final))
        figures.append(("vagc_end_mv", 1e3 * final))
        if args.origin is not None:
            settle = settling(time, vagc, args.origin, final, args.band * vdd, window, period * 4)
            figures.append(("agc_settle_us", 1e6 * settle))
        if args.ripple:
            figures.append(("vagc_ripple_mv", 1e3 * averaged_ripple(time, vagc, first, last, period)))
            figures.append(("vagc_ripple_raw_mv", 1e3 * peak_to_peak(time, vagc, first, last)))
        if args.ceiling:
            ceiling = window_mean(time, wave["ceiling"], last - window, last, step)
            figures.append(("vagc_ceiling_mv", 1e3 * ceiling))
            figures.append(("vagc_margin_mv", 1e3 * (ceiling - final)))
    return figures


def report(tool, measure_figures, args):
    """Prints the figures of a measurement, or its error with exit code 2."""
    try:
        figures = measure_figures(args)
    except MeasureError as error:
        print("%s: %s" % (tool, error), file=sys.stderr)
        return 2
    for name, number in figures:
        print("%s = %.6g" % (name, number))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--out", default="v(out)", help="single-ended output column")
    parser.add_argument("--diff", nargs=2, metavar=("POS", "NEG"),
                        help="columns of the decision, a one where POS - NEG > 0")
    parser.add_argument("--vagc", help="gain-control column, for drift and settling")
    parser.add_argument("--vdd", type=float, help="supply, V (default: SIGNOFF_VDD)")
    parser.add_argument("--origin", type=float, help="time settling counts from, s")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, share of vdd")
    parser.add_argument("--pwd", action="store_true", help="also measure pulse-width distortion")
    parser.add_argument("--ready", metavar="COLUMN", help="ready column, for the errors after it rises")
    parser.add_argument("--ripple", action="store_true", help="also measure the ripple of vagc")
    parser.add_argument("--isolated", action="store_true",
                        help="also measure the least isolated bit at the output")
    parser.add_argument("--ceiling", metavar="COLUMN", help="column of the ceiling of vagc")
    parser.add_argument("--max-latency", type=float, default=30e-9)
    args = parser.parse_args(argv)
    return report("eye.py", measure, args)


if __name__ == "__main__":
    sys.exit(main())
