#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cid.py  bit errors in and after long runs of one bit
# ------------------------------------------------------------------------------
"""Counts the decision errors inside each inserted run of the light and in
the bits that follow it, for each macro of a transient.

The phase is found on the plain PRBS7 pattern just before the first run,
as tools/eye.py finds it on the last pattern, and held for the whole run.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402

AFTER_BITS = 40
SETTLE_PATTERNS = 2
RUN_NAMES = {1: "ones", 0: "zeros"}


def run_errors(time, decision, bits, period, start, runs, max_latency):
    """Errors of the pattern before the runs, then inside and after each run."""
    first = runs[0][0] - eye.PATTERN
    errors, delay, _ = eye.best_phase(time, decision, 0.0, bits, period, start, max_latency, first)
    counts = []
    for first_bit, last_bit, value in runs:
        if last_bit + AFTER_BITS >= len(bits):
            raise eye.MeasureError("fewer than %d bits follow the run at bit %d"
                                   % (AFTER_BITS, first_bit))
        inside = range(first_bit, last_bit + 1)
        after = range(last_bit + 1, last_bit + 1 + AFTER_BITS)
        counts.append((value,
                       len(eye.bit_errors(time, decision, 0.0, bits, period, start, delay, inside)),
                       len(eye.bit_errors(time, decision, 0.0, bits, period, start, delay, after))))
    return errors, counts


def level_figures(time, decision, ready, vdd, label, bits_path, max_latency):
    bits, period, start, runs = eye.read_record(bits_path)
    if not runs:
        raise eye.MeasureError("%s holds no runs" % bits_path)
    if len({value for _, _, value in runs}) != len(runs):
        raise eye.MeasureError("%s holds two runs of one value" % bits_path)
    if runs[0][0] < eye.PATTERN:
        raise eye.MeasureError("no whole pattern precedes the first run")

    rise = eye.ready_time(time, ready, vdd)
    lead = start + runs[0][0] * period - rise
    if lead < SETTLE_PATTERNS * eye.PATTERN * period:
        raise eye.MeasureError("the first run starts %.3f us after ready, less than %d patterns"
                               % (1e6 * lead, SETTLE_PATTERNS))

    before, counts = run_errors(time, decision, bits, period, start, runs, max_latency)
    figures = [("errors_before_%s" % label, before)]
    total = 0
    for value, inside, after in counts:
        name = RUN_NAMES[value]
        figures.append(("errors_%s_%s" % (name, label), inside))
        figures.append(("errors_after_%s_%s" % (name, label), after))
        total += inside + after
    figures.append(("errors_%s" % label, total))
    return figures


def measure(args):
    columns = [args.ready]
    for _, _, positive, negative in args.level:
        columns += [positive, negative]
    time, values = eye.read_wave(args.wave, columns)
    vdd = eye.supply(args)
    figures = []
    for index, (label, bits_path, _, _) in enumerate(args.level):
        plus, minus = values[1 + 2 * index], values[2 + 2 * index]
        decision = [p - n for p, n in zip(plus, minus)]
        figures += level_figures(time, decision, values[0], vdd, label, bits_path,
                                 args.max_latency)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--level", nargs=4, action="append", required=True,
                        metavar=("LABEL", "BITS", "POS", "NEG"),
                        help="a macro: figure suffix, bits file and decision columns")
    parser.add_argument("--ready", required=True, help="ready column")
    parser.add_argument("--vdd", type=float, help="supply, V (default: SIGNOFF_VDD)")
    parser.add_argument("--max-latency", type=float, default=30e-9)
    args = parser.parse_args(argv)
    return eye.report("cid.py", measure, args)


if __name__ == "__main__":
    sys.exit(main())
