#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# steps.py  bit errors around a light step up and back down
# ------------------------------------------------------------------------------
"""Reads a transient in which the light steps up and later back down, and
prints the settling of vagc before the step and the decision errors after
each step.

Bits sent at the high level are decided at the phase found on the last
pattern before the step down, and the others at the phase found on the
pattern before the step up, as a clock recovery locked to each level would.
"""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402

SETTLE_PATTERNS = 1.5
RECOVERY = 1.5e-6


def read_steps(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
        up = float(record["step_time"])
        down = float(record["step_back_time"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise eye.MeasureError("cannot read the steps of the bits file: %s" % error)
    if not 0 < up < down:
        raise eye.MeasureError("the bits file holds no step up followed by a step down")
    return up, down


def step_bit(time, period, start, bits):
    bit = int(round((time - start) / period))
    if abs(start + bit * period - time) > 1e-3 * period or not 0 < bit < len(bits):
        raise eye.MeasureError("the step at %.4g s does not fall on a bit edge" % time)
    return bit


def last_error_after(errors, period, start, delay, since):
    """Time from since to the decision of the last bit in errors, 0 if none."""
    if not errors:
        return 0.0
    return start + max(errors) * period + delay - since


def measure(args):
    time, (plus, minus, vagc, ready) = eye.read_wave(
        args.wave, list(args.diff) + [args.vagc, args.ready])
    decision = [p - n for p, n in zip(plus, minus)]
    bits, period, start = eye.read_bits(args.bits)
    up, down = read_steps(args.bits)
    up_bit = step_bit(up, period, start, bits)
    down_bit = step_bit(down, period, start, bits)
    window = eye.PATTERN * period
    if up_bit < eye.PATTERN or down_bit - up_bit < eye.PATTERN:
        raise eye.MeasureError("a whole pattern must precede each step")

    rise = eye.ready_time(time, ready, eye.supply(args))
    if up - rise < SETTLE_PATTERNS * window:
        raise eye.MeasureError("the step up comes %.3f us after ready, less than %g patterns"
                               % (1e6 * (up - rise), SETTLE_PATTERNS))

    # settling before the step
    step = period / eye.STEPS_PER_BIT
    earlier = eye.window_mean(time, vagc, up - window, up - window / 2, step)
    later = eye.window_mean(time, vagc, up - window / 2, up, step)
    figures = [("level_before_mv", 1e3 * abs(later - earlier))]

    # step up
    _, low_delay, _ = eye.best_phase(time, decision, 0.0, bits, period, start,
                                     args.max_latency, up_bit - eye.PATTERN)
    _, high_delay, _ = eye.best_phase(time, decision, 0.0, bits, period, start,
                                      args.max_latency, down_bit - eye.PATTERN)
    high = eye.bit_errors(time, decision, 0.0, bits, period, start, high_delay,
                          range(up_bit, down_bit))
    late = [k for k in high if start + k * period + high_delay >= up + RECOVERY]
    figures.append(("step_up_us", 1e6 * last_error_after(high, period, start, high_delay, up)))
    figures.append(("errors_up", len(late)))

    # step down
    decided = [k for k in eye.decided_between(time, bits, period, start, low_delay, down, time[-1])
               if k >= down_bit]
    if not decided:
        raise eye.MeasureError("the wave ends before a bit after the step down is decided")
    low = eye.bit_errors(time, decision, 0.0, bits, period, start, low_delay, decided)
    figures.append(("errors_down", len(low)))
    figures.append(("step_down_us", 1e6 * last_error_after(low, period, start, low_delay, down)))
    figures.append(("down_span_us", 1e6 * (start + decided[-1] * period + low_delay - down)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--bits", required=True, help="bits file of the step stimulus")
    parser.add_argument("--diff", nargs=2, required=True, metavar=("POS", "NEG"),
                        help="columns of the decision, a one where POS - NEG > 0")
    parser.add_argument("--vagc", required=True, help="gain-control column")
    parser.add_argument("--ready", required=True, help="ready column")
    parser.add_argument("--vdd", type=float, help="supply, V (default: SIGNOFF_VDD)")
    parser.add_argument("--max-latency", type=float, default=30e-9)
    args = parser.parse_args(argv)
    return eye.report("steps.py", measure, args)


if __name__ == "__main__":
    sys.exit(main())
