#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_curves.py  datasheet plots from a signoff run
# ------------------------------------------------------------------------------

import argparse
import bisect
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ss_hot": "tab:green", "ff_hot": "tab:red"}
SIZE = (8.0, 4.5)
DPI = 80

SWEEP_COLUMNS = ["ipp_ua", "out_pp_mv", "errors", "pwd_pct", "vagc_mv"]
MODEL_LOGS = ["command.log", "run.log"]
COMPARE = re.compile(r"^compare\s+(\S+) uA p-p: transistors\s+(\S+) mV, model\s+(\S+) mV"
                     r"(?:; vagc\s+\S+ mV, model\s+\S+ mV)?\s*$")
WAKE_BEFORE = 0.2e-6
WAKE_AFTER = 3e-6
ENVELOPE_BITS = 4
MEAN_STEP = 10e-9


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError("%s: '%s' is not a number" % (where, text))
    if not math.isfinite(value):
        raise PlotError("%s: '%s' is not finite" % (where, text))
    return value


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error.strerror or error))


def read_ac(path):
    """Frequency and |v(out)| of a wrdata file of one complex vector."""
    lines = [line.split() for line in read_lines(path) if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "v(out)", "v(out)"]:
        raise PlotError("%s: header is not 'frequency v(out) v(out)'" % path)
    frequency, magnitude = [], []
    for count, row in enumerate(lines[1:], start=2):
        where = "%s line %d" % (path, count)
        if len(row) != 3:
            raise PlotError("%s: %d fields, not 3" % (where, len(row)))
        f, real, imaginary = (number(field, where) for field in row)
        if frequency and f <= frequency[-1]:
            raise PlotError("%s: frequency does not rise" % where)
        frequency.append(f)
        magnitude.append(math.hypot(real, imaginary))
    if len(frequency) < 10:
        raise PlotError("%s: too few points" % path)
    if min(magnitude) <= 0:
        raise PlotError("%s: zero response" % path)
    return frequency, magnitude


def read_sweep(path):
    """Rows of the model's level sweep, pwd_pct None where the eye is closed."""
    lines = [line.strip() for line in read_lines(path) if line.strip()]
    if not lines or lines[0].split(",") != SWEEP_COLUMNS:
        raise PlotError("%s: header is not '%s'" % (path, ",".join(SWEEP_COLUMNS)))
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        where = "%s line %d" % (path, count)
        fields = line.split(",")
        if len(fields) != len(SWEEP_COLUMNS):
            raise PlotError("%s: %d fields, not %d" % (where, len(fields), len(SWEEP_COLUMNS)))
        row = dict(zip(SWEEP_COLUMNS, fields))
        for name in ("ipp_ua", "out_pp_mv", "vagc_mv"):
            row[name] = number(row[name], where)
        errors = number(row["errors"], where)
        if errors < 0 or errors != int(errors):
            raise PlotError("%s: errors '%s' is not a count" % (where, fields[2]))
        row["errors"] = int(errors)
        row["pwd_pct"] = None if row["pwd_pct"] == "closed" else number(row["pwd_pct"], where)
        if row["ipp_ua"] <= 0 or row["out_pp_mv"] <= 0:
            raise PlotError("%s: level and swing must be positive" % where)
        if rows and row["ipp_ua"] <= rows[-1]["ipp_ua"]:
            raise PlotError("%s: level does not rise" % where)
        rows.append(row)
    if len(rows) < 2:
        raise PlotError("%s: fewer than two levels" % path)
    return rows


def read_compare(path):
    """(level uA, transistors mV, model mV) from the compare lines of a log."""
    points = []
    for count, line in enumerate(read_lines(path), start=1):
        if not line.startswith("compare"):
            continue
        match = COMPARE.match(line)
        if not match:
            raise PlotError("%s line %d: unreadable compare line" % (path, count))
        where = "%s line %d" % (path, count)
        points.append(tuple(number(field, where) for field in match.groups()))
    if not points:
        raise PlotError("%s: no compare lines" % path)
    return points


def model_log(folder):
    for name in MODEL_LOGS:
        if (folder / name).is_file():
            return folder / name
    raise PlotError("%s holds no %s" % (folder, " or ".join(MODEL_LOGS)))


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def rising_edges(time, value, level):
    return [t for t, direction in eye.crossings(time, value, level, time[0], time[-1])
            if direction > 0]


def lit_window(time, en, ready):
    """Lit enable, its ready, and the plotted span from the last rising en."""
    level = 0.5 * max(en)
    if level <= 0:
        raise PlotError("en never rises")
    enables = rising_edges(time, en, level)
    if not enables:
        raise PlotError("en never rises")
    enable = enables[-1]
    readies = [t for t in rising_edges(time, ready, level) if t > enable]
    if not readies:
        raise PlotError("ready does not rise after the lit enable at %.3f us" % (enable * 1e6))
    stop = readies[0] + WAKE_AFTER
    if stop > time[-1]:
        raise PlotError("the wave ends %.3f us after ready, before the %.1f us shown"
                        % ((time[-1] - readies[0]) * 1e6, WAKE_AFTER * 1e6))
    return enable, readies[0], enable - WAKE_BEFORE, stop


def crossing_phase(time, value, level, period, origin, start, stop):
    """Mean phase of the crossings in unit intervals from origin, 0 to 1."""
    found = eye.crossings(time, value, level, start, stop)
    if len(found) < 8:
        raise PlotError("the signal crosses %.3f V only %d times" % (level, len(found)))
    angles = [2 * math.pi * ((t - origin) / period) for t, _ in found]
    mean = math.atan2(sum(math.sin(a) for a in angles), sum(math.cos(a) for a in angles))
    return (mean / (2 * math.pi)) % 1.0


def envelope(time, value, start, stop, width):
    """Bin centres with the lowest and highest sample of each bin."""
    centres, lows, highs = [], [], []
    t = start
    while t + width <= stop + 1e-15:
        low = bisect.bisect_left(time, t)
        high = bisect.bisect_right(time, t + width)
        if high > low:
            centres.append(t + width / 2)
            lows.append(min(value[low:high]))
            highs.append(max(value[low:high]))
        t += width
    if not centres:
        raise PlotError("no samples between %.4g s and %.4g s" % (start, stop))
    return centres, lows, highs


def trailing_mean(time, value, start, stop, width, step):
    """Mean of value over the width that ends at each step from start + width."""
    area = [0.0]
    for k in range(1, len(time)):
        area.append(area[-1] + 0.5 * (value[k] + value[k - 1]) * (time[k] - time[k - 1]))
    first = max(start, time[0]) + width
    if first > min(stop, time[-1]):
        raise PlotError("the wave is shorter than one averaging window")
    ends, means = [], []
    t = first
    while t <= min(stop, time[-1]):
        ends.append(t)
        means.append((eye.value_at(time, area, t) - eye.value_at(time, area, t - width)) / width)
        t += step
    return ends, means


def fold(time, value, period, first, last):
    """Segments of two unit intervals starting at first, for an eye diagram."""
    segments = []
    t = first
    while t + 2 * period <= last:
        low = bisect.bisect_left(time, t)
        high = bisect.bisect_right(time, t + 2 * period)
        segments.append(([(s - t) / period for s in time[low:high]], value[low:high]))
        t += period
    return segments


def decision_eye(wave, bits_file):
    """Eye of v(xla.outp) - v(xla.outn) over the last pattern, crossings at 0.5 and 1.5 UI."""
    time, (plus, minus) = eye.read_wave(wave, ["v(xla.outp)", "v(xla.outn)"])
    bits, period, start = eye.read_bits(bits_file)
    first = start + (len(bits) - eye.PATTERN) * period
    last = min(start + len(bits) * period, time[-1])
    difference = [p - m for p, m in zip(plus, minus)]
    phase = crossing_phase(time, difference, 0.0, period, start, first, last)
    return fold(time, difference, period, first + (phase - 0.5) * period, last)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_folder(run, bench, corner):
    folder = run / bench / corner
    if not folder.is_dir():
        raise PlotError("no run folder %s" % folder)
    return folder


def finish(plt, figure, target, run):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI,
                   metadata={"Description": "generated by tools/plot_curves.py from %s" % run})
    plt.close(figure)


def style(axis):
    axis.tick_params(which="both", labelsize=7)
    axis.grid(True, linewidth=0.3, alpha=0.5)


def transimpedance_plot(run, stim, target):
    curves = {}
    for corner in CORNERS:
        frequency, magnitude = read_ac(corner_folder(run, "ac", corner) / "ac.dat")
        curves[corner] = ([f / 1e6 for f in frequency], [20 * math.log10(m) for m in magnitude])

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (frequency, level) in curves.items():
        axis.semilogx(frequency, level, linewidth=0.9, color=COLOURS[corner], label=corner)
    peak = max(max(level) for _, level in curves.values())
    axis.set_ylim(10 * math.floor(peak / 10) - 30, 10 * math.ceil(peak / 10))
    axis.set_xlim(min(frequency), max(frequency))
    axis.xaxis.set_major_formatter(plt.FuncFormatter(lambda value, _: "%g" % value))
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("transimpedance, in to out (dBohm)", fontsize=8)
    style(axis)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Transimpedance, gain control idle, bench ac (extracted core)", fontsize=10)
    finish(plt, figure, target, run)


def model_sweep_plot(run, stim, target):
    sweeps, compares = {}, {}
    for corner in CORNERS:
        folder = corner_folder(run, "model", corner)
        sweeps[corner] = read_sweep(folder / "model_sweep.csv")
        compares[corner] = read_compare(model_log(folder))

    plt = pyplot()
    figure, (swing_axis, vagc_axis) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        rows, colour = sweeps[corner], COLOURS[corner]
        level = [row["ipp_ua"] for row in rows]
        swing_axis.loglog(level, [row["out_pp_mv"] for row in rows], linewidth=0.9,
                          color=colour, label=corner)
        vagc_axis.semilogx(level, [row["vagc_mv"] for row in rows], linewidth=0.9,
                           color=colour, label=corner)
        closed = [row for row in rows if row["errors"]]
        swing_axis.plot([row["ipp_ua"] for row in closed], [row["out_pp_mv"] for row in closed],
                        "x", color=colour, markersize=5)
        swing_axis.plot([p[0] for p in compares[corner]], [p[1] for p in compares[corner]],
                        "o", markerfacecolor="none", color=colour, markersize=5)
    swing_axis.plot([], [], "o", markerfacecolor="none", color="black", label="transistors")
    swing_axis.plot([], [], "x", color="black", label="model, bit errors")
    swing_axis.set_ylabel("out (mV p-p)", fontsize=8)
    vagc_axis.set_ylabel("vagc (mV)", fontsize=8)
    plain = plt.FuncFormatter(lambda value, _: "%g" % value)
    swing_axis.yaxis.set_major_formatter(plain)
    swing_axis.yaxis.set_minor_formatter(plain)
    for axis in (swing_axis, vagc_axis):
        axis.xaxis.set_major_formatter(plain)
        axis.set_xlabel("input (uA p-p)", fontsize=8)
        style(axis)
    swing_axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Real-number model over the input level, transistor points of the same bench",
                    fontsize=10)
    finish(plt, figure, target, run)


def eye_plot(run, bench, bits_file, title, target):
    segments = {corner: decision_eye(corner_folder(run, bench, corner) / (bench + ".dat"),
                                     bits_file)
                for corner in CORNERS}

    plt = pyplot()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for xs, ys in segments[corner]:
            axis.plot(xs, [1e3 * y for y in ys], color=COLOURS[corner], linewidth=0.4, alpha=0.5)
        axis.axhline(0.0, color="black", linewidth=0.5)
        axis.set_xlim(0, 2)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("UI", fontsize=8)
        style(axis)
    axes[0].set_ylabel("outp - outn (mV)", fontsize=8)
    figure.suptitle(title, fontsize=10)
    finish(plt, figure, target, run)


def vagc_plot(run, stim, target):
    traces = {}
    for corner in CORNERS:
        wave = corner_folder(run, "eye1m", corner) / "eye1m.dat"
        time, (vagc,) = eye.read_wave(wave, ["v(xdut.vagc)"])
        traces[corner] = ([t * 1e6 for t in time], vagc)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (time, vagc) in traces.items():
        axis.plot(time, vagc, linewidth=0.8, color=COLOURS[corner], label=corner)
    axis.set_xlabel("time (us), en rises at 0.1 us", fontsize=8)
    axis.set_ylabel("vagc (V)", fontsize=8)
    style(axis)
    axis.legend(fontsize=7)
    axis.set_title("vagc, 1 mA p-p present at enable, bench eye1m (extracted core)", fontsize=10)
    finish(plt, figure, target, run)


def microseconds(times, origin):
    return [(t - origin) * 1e6 for t in times]


def wake_plot(run, stim, target):
    period = 1.0 / prbs.BIT_RATE
    traces = {}
    for corner in CORNERS:
        wave = corner_folder(run, "wake", corner) / "wake.dat"
        time, (en, ready, out, vagc) = eye.read_wave(
            wave, ["v(en)", "v(ready)", "v(out)", "v(xdut.vagc)"])
        enable, _, start, stop = lit_window(time, en, ready)
        band = envelope(time, out, start, stop, ENVELOPE_BITS * period)
        mean = trailing_mean(time, out, enable, stop, eye.PATTERN * period, MEAN_STEP)
        low, high = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
        traces[corner] = {
            "band": band, "mean": mean, "enable": enable,
            "time": time[low:high], "vagc": vagc[low:high], "ready": ready[low:high],
        }

    plt = pyplot()
    figure, (out_axis, vagc_axis, ready_axis) = plt.subplots(
        3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2, 1]})
    for corner, trace in traces.items():
        colour = COLOURS[corner]
        origin = trace["enable"]
        centres, lows, highs = trace["band"]
        ends, means = trace["mean"]
        out_axis.fill_between(microseconds(centres, origin), lows, highs, color=colour,
                              alpha=0.2, linewidth=0.4)
        out_axis.plot(microseconds(ends, origin), means, linewidth=0.9, color=colour)
        vagc_axis.plot(microseconds(trace["time"], origin), trace["vagc"], linewidth=0.8,
                       color=colour, label=corner)
        ready_axis.plot(microseconds(trace["time"], origin), trace["ready"], linewidth=0.8,
                        color=colour)
    out_axis.set_ylabel("out (V)", fontsize=8)
    vagc_axis.set_ylabel("vagc (V)", fontsize=8)
    ready_axis.set_ylabel("ready (V)", fontsize=8)
    ready_axis.set_xlabel("time from the lit en (us)", fontsize=8)
    for axis in (out_axis, vagc_axis, ready_axis):
        style(axis)
    vagc_axis.legend(fontsize=7, ncol=4, loc="lower right")
    out_axis.set_title("Lit wake-up at 1 mA p-p, out with its pattern mean, bench wake "
                       "(extracted core)", fontsize=10)
    finish(plt, figure, target, run)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def plots(stim):
    eye_5ua = "Decision eye, last pattern at 5 uA p-p, bench func (extracted core)"
    eye_1ma = "Decision eye, last pattern at 1 mA p-p, bench eye1m (extracted core)"
    return [
        ("tz_ac.png", transimpedance_plot),
        ("model_sweep.png", model_sweep_plot),
        ("eye_1ma.png", lambda run, _, target: eye_plot(
            run, "eye1m", stim / "light_1ma.json", eye_1ma, target)),
        ("eye_5ua.png", lambda run, _, target: eye_plot(
            run, "func", stim / "light_5ua.json", eye_5ua, target)),
        ("vagc_1ma.png", vagc_plot),
        ("wake_lit.png", wake_plot),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet plots from a signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/savanna_rx/spec",
                        help="spec folder of a whole signoff run")
    parser.add_argument("--stim", default="build/stim")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--only", action="append", help="draw this PNG alone (repeatable)")
    args = parser.parse_args(argv)
    run, stim, out = Path(args.run), Path(args.stim), Path(args.out)
    if not run.is_dir():
        print("plot_curves: no run folder %s" % run, file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)

    chosen = plots(stim)
    if args.only:
        unknown = set(args.only) - {name for name, _ in chosen}
        if unknown:
            print("plot_curves: no plot named %s" % ", ".join(sorted(unknown)), file=sys.stderr)
            return 2
        chosen = [(name, draw) for name, draw in chosen if name in args.only]

    failed = []
    for name, draw in chosen:
        try:
            draw(run, stim, out / name)
        except (PlotError, eye.MeasureError) as error:
            print("plot_curves: %s not drawn: %s" % (name, error), file=sys.stderr)
            failed.append(name)
            continue
        except Exception as error:
            print("plot_curves: %s not drawn, %s: %s" % (name, type(error).__name__, error),
                  file=sys.stderr)
            failed.append(name)
            continue
        print("plot_curves: %s drawn" % (out / name))
    if failed:
        print("plot_curves: %d of %d plots failed: %s"
              % (len(failed), len(chosen), " ".join(failed)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
