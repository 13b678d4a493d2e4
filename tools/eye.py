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
"""

import argparse
import bisect
import json
import math
import os
import sys

PATTERN = 127
STEPS_PER_BIT = 64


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


def read_bits(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
        bits = [int(bit) for bit in record["bits"]]
        period = float(record["bit_period"])
        start = float(record["start"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError("cannot read bits file: %s" % error)
    if len(bits) < PATTERN or len(bits) % PATTERN or set(bits) - {0, 1} or period <= 0:
        raise MeasureError("bits file does not hold whole PRBS7 patterns")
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


# ------------------------------------------------------------------------------
# Bit errors at the best phase
# ------------------------------------------------------------------------------

def errors_at(time, value, level, bits, period, start, delay):
    first = len(bits) - PATTERN
    count = 0
    for k in range(first, len(bits)):
        high = value_at(time, value, start + k * period + delay) > level
        count += high != bool(bits[k])
    return count


def best_phase(time, value, level, bits, period, start, max_latency):
    """Errors at the eye's centre, that delay, and the width of the open eye.

    The phase is chosen on the distance from either polarity, so a signal of
    the wrong sense reads as nearly every bit in error instead of slipping by
    a few bits to a chance agreement of about half the pattern.
    """
    step = period / STEPS_PER_BIT
    last = start + len(bits) * period
    tries = []
    counts = {}
    delay = 0.0
    while delay <= max_latency and last + delay - period <= time[-1]:
        count = errors_at(time, value, level, bits, period, start, delay)
        counts[delay] = count
        tries.append((delay, min(count, PATTERN - count)))
        delay += step
    if not tries:
        raise MeasureError("the wave ends before the last pattern")
    _, centre, width = centre_of_fewest(tries)
    errors = counts[centre]
    if errors:
        width = 0
    return errors, centre, width * step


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
# Settling of a slow control voltage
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
    return figures


def measure(args):
    columns = [args.out]
    if args.diff:
        columns += list(args.diff)
    if args.vagc:
        columns.append(args.vagc)
    time, values = read_wave(args.wave, columns)
    out = values[0]
    bits, period, start = read_bits(args.bits)
    step = period / STEPS_PER_BIT
    window = PATTERN * period
    first = start + (len(bits) - PATTERN) * period
    last = start + len(bits) * period

    level, swing = mid_level(time, out, first, last, step)
    figures = [("swing_mv", 1e3 * swing)]
    if args.diff:
        decision = [p - n for p, n in zip(values[1], values[2])]
        figures += eye_figures(time, decision, 0.0, bits, period, start, args)
        figures += eye_figures(time, out, level, bits, period, start, args, "_recentred")
    else:
        figures += eye_figures(time, out, level, bits, period, start, args)

    if len(bits) >= 2 * PATTERN:
        final = window_mean(time, out, last - window, last, step)
        before = window_mean(time, out, last - 2 * window, last - window, step)
        figures.append(("out_drift_mv", 1e3 * abs(final - before)))

    if args.vagc:
        vagc = values[-1]
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("no supply voltage given")
        final = window_mean(time, vagc, last - window, last, step)
        before = window_mean(time, vagc, last - 2 * window, last - window, step)
        figures.append(("agc_drift_pct", 100.0 * abs(final - before) / vdd))
        figures.append(("vagc_final_mv", 1e3 * final))
        if args.origin is not None:
            settle = settling(time, vagc, args.origin, final, args.band * vdd, window, period * 4)
            figures.append(("agc_settle_us", 1e6 * settle))
    return figures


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
    parser.add_argument("--max-latency", type=float, default=30e-9)
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
    except MeasureError as error:
        print("eye.py: %s" % error, file=sys.stderr)
        return 2
    for name, number in figures:
        print("%s = %.6g" % (name, number))
    return 0


if __name__ == "__main__":
    sys.exit(main())
