#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py  figures of the sequencer's flow from its reports
# ------------------------------------------------------------------------------

import argparse
import collections
import re
import sys
import xml.etree.ElementTree as ElementTree

CHECK_KEYS = ["registers", "unclocked_registers", "setup_slack_ns", "hold_slack_ns",
              "max_slew", "max_capacitance", "max_fanout", "antenna_nets"]
COUNT_KEYS = ["unclocked_registers", "max_slew", "max_capacitance", "max_fanout",
              "antenna_nets"]

# A worst slack beyond this means that no path was timed at all.
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError("%s can't be read: %s" % (what, error))


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(log_path, drc_path):
    """Violations left by the detailed router, the larger of its log and its report."""
    log = read_text(log_path, "routing log")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise ReportError("routing log %s has no final violation count" % log_path)
    logged = int(counts[-1])

    report = read_text(drc_path, "routing DRC report")
    kinds = collections.Counter()
    for line in report.splitlines():
        match = re.match(r"^\s*violation type:\s*(.+?)\s*$", line)
        if match:
            kinds[match.group(1)] += 1
    reported = sum(kinds.values())
    if reported == 0 and report.strip():
        raise ReportError("routing DRC report %s holds no violation it can read" % drc_path)

    if logged > reported:
        kinds["unlisted in the report"] += logged - reported
    return max(logged, reported), kinds


# ------------------------------------------------------------------------------
# Timing and electrical checks, one corner a file
# ------------------------------------------------------------------------------

def read_checks(path, corner):
    text = read_text(path, "%s corner checks" % corner)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "corner %s" % corner:
        raise ReportError("%s does not start with corner %s" % (path, corner))
    if lines[-1] != "end":
        raise ReportError("%s is cut short" % path)

    values = {}
    for line in lines[1:-1]:
        fields = line.split()
        if len(fields) != 2 or fields[0] not in CHECK_KEYS or fields[0] in values:
            raise ReportError("%s: unexpected line %r" % (path, line))
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ReportError("%s: %s is not a number" % (path, fields[0]))
    missing = [key for key in CHECK_KEYS if key not in values]
    if missing:
        raise ReportError("%s lacks %s" % (path, ", ".join(missing)))

    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(values[key]) < UNTIMED_NS:
            raise ReportError("%s: %s %g, no path was timed" % (path, key, values[key]))
    if values["registers"] < 1:
        raise ReportError("%s: the design has no register" % path)
    for key in COUNT_KEYS:
        if values[key] < 0 or values[key] != int(values[key]):
            raise ReportError("%s: %s is not a count" % (path, key))
    return values


# ------------------------------------------------------------------------------
# KLayout DRC of the final GDS
# ------------------------------------------------------------------------------

def layout_violations(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError("DRC database %s can't be read: %s" % (path, error))
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError("%s is not a DRC database" % path)
    items = root.find("items")
    if items is None:
        raise ReportError("%s has no item list" % path)

    kinds = collections.Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise ReportError("%s: an item has no rule" % path)
        kinds[category.strip("'")] += 1
    return sum(kinds.values()), kinds


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(args):
    route_count, route_kinds = route_violations(args.route_log, args.route_drc)
    slow = read_checks(args.slow, "slow")
    fast = read_checks(args.fast, "fast")
    layout_count, layout_kinds = layout_violations(args.layout_drc)

    groups = collections.OrderedDict()
    groups["route_drc"] = (route_count, route_kinds)
    for key in COUNT_KEYS:
        worst = int(max(slow[key], fast[key]))
        groups[key] = (worst, collections.Counter({key: worst}) if worst else collections.Counter())
    groups["layout_drc"] = (layout_count, layout_kinds)

    total = sum(count for count, _ in groups.values())
    return {
        "groups": groups,
        "violations": total,
        "setup_slack_ns": slow["setup_slack_ns"],
        "hold_slack_ns": fast["hold_slack_ns"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequencer flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--layout-drc", required=True)
    args = parser.parse_args(argv)

    try:
        result = figures(args)
    except ReportError as error:
        print("flow report: %s" % error, file=sys.stderr)
        return 1

    for name, (count, kinds) in result["groups"].items():
        print("violations_%s = %d" % (name, count))
        if kinds:
            print("    %s: %s" % (name, ", ".join("%s %d" % item for item in sorted(kinds.items()))))
    print("violations = %d" % result["violations"])
    print("setup_slack_ns = %.4f" % result["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % result["hold_slack_ns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
