#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agc_step.py  overshoot and settling of vagc after a light step
# ------------------------------------------------------------------------------
"""Reads the gain-control traces of a light-step transient and prints, for
each trace, the step of its mean, the overshoot and the settling time, then
the worst of each over the traces that moved."""

import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402

TRACK_BITS = 16
MIN_STEP = 5e-3
BAND_SHARE = 0.10
BAND_FLOOR = 2e-3


class StepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_step(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
        step_time = float(record["step_time"])
        ratio = float(record["step_ratio"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StepError("cannot read step record: %s" % error)
    if not step_time > 0 or not ratio > 0:
        raise StepError("step record holds no step")
    return step_time, ratio


# ------------------------------------------------------------------------------
# One trace
# ------------------------------------------------------------------------------

def drift_before(time, value, period, step_time):
    """Change of the pattern mean over the two patterns before the step."""
    window = eye.PATTERN * period
    if step_time - 2 * window < time[0]:
        raise StepError("the wave does not hold two patterns before the step")
    earlier = eye.window_mean(time, value, step_time - 2 * window, step_time - window, period / 4)
    before = eye.window_mean(time, value, step_time - window, step_time, period / 4)
    return before - earlier


def step_response(time, value, period, step_time, end):
    """Step of the mean, overshoot in % of it and settling time in s.

    The light repeats with the pattern, so the settled trace does too. Each
    point after the step is compared with the point of the same phase in the
    last pattern, which takes the ripple that follows the data out of both
    the overshoot and the settling.
    """
    window = eye.PATTERN * period
    if step_time - window < time[0] or end - window < step_time:
        raise StepError("the wave does not hold a pattern on each side of the step")
    before = eye.window_mean(time, value, step_time - window, step_time, period / 4)
    final = eye.window_mean(time, value, end - window, end, period / 4)
    step = final - before
    if abs(step) < MIN_STEP:
        return step, None, None

    half = TRACK_BITS * period / 2
    band = max(BAND_SHARE * abs(step), BAND_FLOOR)
    sense = 1.0 if step > 0 else -1.0
    peak = 0.0
    last_out = step_time
    t = step_time + half
    while t <= end - window - half:
        shift = window * math.ceil((end - window - half - t) / window)
        error = (eye.window_mean(time, value, t - half, t + half, period / 4)
                 - eye.window_mean(time, value, t + shift - half, t + shift + half, period / 4))
        peak = max(peak, sense * error)
        if abs(error) > band:
            last_out = t
        t += period
    return step, 100.0 * peak / abs(step), last_out - step_time


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(args):
    labels, columns = [], []
    for trace in args.trace:
        label, _, column = trace.partition("=")
        if not label or not column:
            raise StepError("trace %r is not LABEL=COLUMN" % trace)
        labels.append(label)
        columns.append(column)
    time, values = eye.read_wave(args.wave, columns)
    bits, period, start = eye.read_bits(args.bits)
    step_time, _ = read_step(args.bits)
    end = start + len(bits) * period
    if end > time[-1]:
        raise StepError("the wave ends before the last pattern")

    figures = []
    overshoots, settles, drifts = [], [], []
    for label, value in zip(labels, values):
        step, overshoot, settle = step_response(time, value, period, step_time, end)
        figures.append(("step_mv_%s" % label, 1e3 * step))
        drift = drift_before(time, value, period, step_time)
        figures.append(("drift_before_mv_%s" % label, 1e3 * abs(drift)))
        drifts.append(abs(drift))
        if overshoot is None:
            figures.append(("step_idle_%s" % label, 1))
            continue
        figures.append(("overshoot_pct_%s" % label, overshoot))
        figures.append(("settle_us_%s" % label, 1e6 * settle))
        overshoots.append(overshoot)
        settles.append(settle)
    if not overshoots:
        raise StepError("no trace moved by %g mV on the step" % (1e3 * MIN_STEP))
    figures.append(("step_overshoot_pct", max(overshoots)))
    figures.append(("step_settle_us", 1e6 * max(settles)))
    figures.append(("step_drift_before_mv", 1e3 * max(drifts)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--bits", required=True, help="bits file of the step stimulus")
    parser.add_argument("--trace", action="append", required=True,
                        help="LABEL=COLUMN, once for each gain-control trace")
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
    except (StepError, eye.MeasureError) as error:
        print("agc_step.py: %s" % error, file=sys.stderr)
        return 2
    for name, number in figures:
        print("%s = %.6g" % (name, number))
    return 0


if __name__ == "__main__":
    sys.exit(main())
