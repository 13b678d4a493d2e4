# ------------------------------------------------------------------------------
# test_eye.py  known answers for the PRBS measurements
# ------------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import eye   # noqa: E402
import prbs  # noqa: E402

PERIOD = 1.0 / 155.52e6
START = 10e-9
TOOL = os.path.join(HERE, "..", "tools", "eye.py")


# ------------------------------------------------------------------------------
# Synthetic receiver output
# ------------------------------------------------------------------------------

def received(bits, latency=2e-9, widen=0.0, edge=0.6e-9, low=0.9, high=1.0,
             flips=(), tail=40e-9, vagc=None):
    """Ramped NRZ of bits; ones are widened by widen (rising early, falling late)."""
    bits = list(bits)
    for k in flips:
        bits[k] ^= 1
    points = [(0.0, low if not bits[0] else high)]
    level = bits[0]
    for k in range(1, len(bits)):
        if bits[k] == level:
            continue
        centre = START + k * PERIOD + latency + (-widen / 2 if bits[k] else widen / 2)
        points.append((centre - edge / 2, high if level else low))
        points.append((centre + edge / 2, high if bits[k] else low))
        level = bits[k]
    stop = START + len(bits) * PERIOD + tail
    points.append((stop, high if level else low))
    rows = []
    for t, v in points:
        row = [t, v]
        if vagc is not None:
            row.append(vagc(t))
        rows.append(row)
    return rows


def write_case(tmp_path, rows, bits, names=("time", "v(out)")):
    wave = tmp_path / "wave.dat"
    with open(wave, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.9e" % x for x in row) + "\n")
    record = {"bit_period": PERIOD, "start": START, "bits": list(bits)}
    bits_path = tmp_path / "bits.json"
    bits_path.write_text(json.dumps(record))
    return str(wave), str(bits_path)


def run(*args):
    done = subprocess.run([sys.executable, TOOL] + list(args), capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = prbs.prbs7(0x7F, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits)).split("0")) == 7


def test_levels_for_11db():
    low, high = prbs.levels(1e-3, 11.0)
    assert high - low == pytest.approx(1e-3)
    assert low == pytest.approx(86.3e-6, rel=1e-2)
    assert high / low == pytest.approx(12.59, rel=1e-3)


def test_prbs_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(0, 10)


def level_at(points, t):
    times = [p[0] for p in points]
    return eye.value_at(times, [p[1] for p in points], t)


def test_dark_lead_in_then_mean_then_bits():
    bits = prbs.prbs7(0x7F, 127)
    low, high = prbs.levels(1e-3, 11.0)
    points = prbs.waveform(bits, low, high, 2e-6, dark_until=1.5e-6)
    assert level_at(points, 1.0e-6) == 0
    assert level_at(points, 1.7e-6) == pytest.approx(0.5 * (low + high))
    assert level_at(points, 2e-6 + 3.5 * PERIOD) == pytest.approx(high if bits[3] else low)
    assert points == sorted(points)


@pytest.mark.parametrize("dark_until", [2.0e-6, 2.1e-6, 0.0])
def test_dark_lead_in_must_end_before_the_first_bit(dark_until):
    bits = prbs.prbs7(0x7F, 127)
    with pytest.raises(ValueError):
        prbs.waveform(bits, 0.1e-3, 1.1e-3, 2e-6, dark_until=dark_until)


def test_prbs_command_rejects_a_late_lead_in(tmp_path):
    tool = os.path.join(HERE, "..", "tools", "prbs.py")
    done = subprocess.run([sys.executable, tool, "--name", "light", "--ipp", "1e-3",
                           "--patterns", "1", "--start", "1e-6", "--dark-until", "2e-6",
                           "--spice", str(tmp_path / "light.spice"),
                           "--bits", str(tmp_path / "light.json")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "light.spice").exists()


# ------------------------------------------------------------------------------
# Bit errors and phase
# ------------------------------------------------------------------------------

def test_clean_run_has_no_errors(tmp_path):
    bits = prbs.prbs7(0x7F, 3 * 127)
    wave, bits_path = write_case(tmp_path, received(bits), bits)
    code, figures = run("--wave", wave, "--bits", bits_path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["swing_mv"] == pytest.approx(100.0, rel=0.02)


def test_flips_in_last_pattern_count_and_earlier_ones_do_not(tmp_path):
    bits = prbs.prbs7(0x7F, 3 * 127)
    rows = received(bits, flips=(10, 300, 301, 350))
    code, figures = run("--wave", write_case(tmp_path, rows, bits)[0],
                        "--bits", str(tmp_path / "bits.json"))
    assert code == 0
    assert figures["errors"] == 3


def test_inverted_output_fails_the_pattern(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    inverted = [1 - b for b in bits]
    rows = received(inverted)
    code, figures = run("--wave", write_case(tmp_path, rows, bits)[0],
                        "--bits", str(tmp_path / "bits.json"))
    assert code == 0
    assert figures["errors"] > 50


def test_centre_of_fewest_in_both_orders():
    narrow_first = [(0, 0), (1, 5), (2, 0), (3, 0), (4, 0), (5, 7)]
    wide_first = [(0, 0), (1, 0), (2, 0), (3, 5), (4, 0), (5, 7)]
    assert eye.centre_of_fewest(narrow_first) == (0, 3, 3)
    assert eye.centre_of_fewest(wide_first) == (0, 1, 3)
    assert eye.centre_of_fewest([(0, 4), (1, 2), (2, 9)]) == (2, 1, 1)


# ------------------------------------------------------------------------------
# Pulse-width distortion
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.10, -0.10, 0.40, -0.40])
def test_pwd_known_distortion_of_either_sign(tmp_path, share):
    bits = prbs.prbs7(0x7F, 2 * 127)
    rows = received(bits, widen=share * PERIOD)
    code, figures = run("--wave", write_case(tmp_path, rows, bits)[0],
                        "--bits", str(tmp_path / "bits.json"), "--pwd")
    assert code == 0
    assert figures["pwd_pct"] == pytest.approx(100 * abs(share), abs=0.5)


def test_pwd_undistorted_is_zero(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    code, figures = run("--wave", write_case(tmp_path, received(bits), bits)[0],
                        "--bits", str(tmp_path / "bits.json"), "--pwd")
    assert code == 0
    assert figures["pwd_pct"] < 0.5


def test_pwd_of_a_closed_eye_is_full(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    rows = received(bits, flips=(200,))
    code, figures = run("--wave", write_case(tmp_path, rows, bits)[0],
                        "--bits", str(tmp_path / "bits.json"), "--pwd")
    assert code == 0
    assert figures["eye_closed"] == 1
    assert figures["pwd_pct"] == 100


# ------------------------------------------------------------------------------
# Gain-control drift and settling
# ------------------------------------------------------------------------------

def test_drift_and_settling_of_an_exponential(tmp_path):
    bits = prbs.prbs7(0x7F, 8 * 127)
    tau = 0.3e-6
    origin = 0.1e-6

    def vagc(t):
        return 0.2 + (0.6 * (1 - 2.718281828 ** (-(t - origin) / tau)) if t > origin else 0.0)

    rows = received(bits)
    dense = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        dense.append((t0, v0))
        steps = max(1, int((t1 - t0) / 2e-9))
        for k in range(1, steps):
            t = t0 + (t1 - t0) * k / steps
            dense.append((t, v0 + (v1 - v0) * k / steps))
    dense.append(rows[-1])
    table = [(t, v, vagc(t)) for t, v in dense]
    wave, bits_path = write_case(tmp_path, table, bits, names=("time", "v(out)", "v(vagc)"))
    code, figures = run("--wave", wave, "--bits", bits_path, "--vagc", "v(vagc)",
                        "--vdd", "1.2", "--origin", str(origin), "--band", "0.01")
    assert code == 0
    # 0.6 V * exp(-t / tau) falls to 12 mV at tau * ln(50) = 1.17 us; the mean
    # over a pattern window centred on t lags a little behind that
    assert 1.0 < figures["agc_settle_us"] < 1.8
    assert figures["agc_drift_pct"] < 0.01
    assert figures["vagc_final_mv"] == pytest.approx(800, abs=1)


# ------------------------------------------------------------------------------
# Decision of the limiting amplifier
# ------------------------------------------------------------------------------

def dense(rows, step=0.2e-9):
    """Rows resampled on a fine grid, so that sums of columns stay exact."""
    points = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        steps = max(1, int((t1 - t0) / step))
        for k in range(steps):
            points.append((t0 + (t1 - t0) * k / steps, v0 + (v1 - v0) * k / steps))
    points.append(rows[-1])
    return points


def with_decision(out_rows, decision_rows, swap=False):
    """Columns time, out, outp, outn, with outp - outn following decision_rows."""
    decision = dense(decision_rows)
    times = [t for t, _ in decision]
    out = [eye.value_at([t for t, _ in out_rows], [v for _, v in out_rows], t) for t in times]
    table = []
    for t, v, d in zip(times, out, [d for _, d in decision]):
        outp, outn = 0.8 + 0.5 * d, 0.8 - 0.5 * d
        table.append((t, v, outn, outp) if swap else (t, v, outp, outn))
    return table


DIFF_NAMES = ("time", "v(out)", "v(xla.outp)", "v(xla.outn)")
DIFF_ARGS = ("--diff", "v(xla.outp)", "v(xla.outn)", "--pwd")


def shifted(rows, offset):
    return [(t, v - offset) for t, v in rows]


@pytest.mark.parametrize("share", [0.10, -0.10, 0.25])
def test_decision_pwd_known_and_recentred_clean(tmp_path, share):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    decision = shifted(received(bits, widen=share * PERIOD), 0.95)
    wave, bits_path = write_case(tmp_path, with_decision(out, decision), bits, DIFF_NAMES)
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["pwd_pct"] == pytest.approx(100 * abs(share), abs=0.5)
    assert figures["errors_recentred"] == 0
    assert figures["pwd_recentred_pct"] < 0.5


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_decision_offset_of_either_sign(tmp_path, offset):
    # A 3 ns edge over 0.1 V moves each crossing by 0.6 ns per 20 mV, which
    # narrows one level by 1.2 ns and widens the other by as much.
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits, edge=3e-9)
    decision = shifted(out, 0.95 + offset)
    wave, bits_path = write_case(tmp_path, with_decision(out, decision), bits, DIFF_NAMES)
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["pwd_pct"] == pytest.approx(100 * 1.2e-9 / PERIOD, abs=0.5)
    assert figures["pwd_recentred_pct"] < 0.5
    assert figures["eye_open_ui"] < figures["eye_open_recentred_ui"]


def test_swapped_pair_reads_every_bit_in_error(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    table = with_decision(out, shifted(out, 0.95), swap=True)
    wave, bits_path = write_case(tmp_path, table, bits, DIFF_NAMES)
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code == 0
    assert figures["errors"] == 127
    assert figures["eye_closed"] == 1
    assert figures["pwd_pct"] == 100
    assert figures["errors_recentred"] == 0


def test_offset_beyond_the_swing_reads_the_zeros_in_error(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    wave, bits_path = write_case(tmp_path, with_decision(out, shifted(out, 0.85)), bits, DIFF_NAMES)
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code == 0
    assert figures["errors"] == 127 - 64
    assert figures["eye_open_ui"] == 0
    assert figures["errors_recentred"] == 0
    assert figures["eye_open_recentred_ui"] > 0.8


@pytest.mark.parametrize("flip_decision", [True, False])
def test_decision_and_recentred_are_judged_apart(tmp_path, flip_decision):
    bits = prbs.prbs7(0x7F, 2 * 127)
    flipped = received(bits, flips=(200, 201))
    clean = received(bits)
    out, decision = (clean, flipped) if flip_decision else (flipped, clean)
    table = with_decision(out, shifted(decision, 0.95))
    wave, bits_path = write_case(tmp_path, table, bits, DIFF_NAMES)
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code == 0
    assert figures["errors"] == (2 if flip_decision else 0)
    assert figures["errors_recentred"] == (0 if flip_decision else 2)


def test_decision_column_missing_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    wave, bits_path = write_case(tmp_path, out, bits)
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code != 0 and not figures


def test_decision_column_garbled_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    wave, bits_path = write_case(tmp_path, with_decision(out, shifted(out, 0.95)), bits, DIFF_NAMES)
    with open(wave, "a") as handle:
        handle.write("1.0e-5 0.9 0.8 x\n")
    code, figures = run("--wave", wave, "--bits", bits_path, *DIFF_ARGS)
    assert code != 0 and not figures


def test_decision_needs_two_columns(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    wave, bits_path = write_case(tmp_path, with_decision(out, shifted(out, 0.95)), bits, DIFF_NAMES)
    code, figures = run("--wave", wave, "--bits", bits_path, "--diff", "v(xla.outp)")
    assert code != 0 and not figures


# ------------------------------------------------------------------------------
# Drift of the output level
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [10e-3, -10e-3, 20e-3])
def test_out_drift_over_the_last_two_patterns(tmp_path, slope):
    bits = prbs.prbs7(0x7F, 3 * 127)
    window = 127 * PERIOD
    rows = [(t, v + slope * t / window) for t, v in dense(received(bits))]
    wave, bits_path = write_case(tmp_path, rows, bits)
    code, figures = run("--wave", wave, "--bits", bits_path)
    assert code == 0
    assert figures["out_drift_mv"] == pytest.approx(1e3 * abs(slope), abs=0.3)


def test_out_drift_needs_two_patterns(tmp_path):
    bits = prbs.prbs7(0x7F, 127)
    wave, bits_path = write_case(tmp_path, received(bits), bits)
    code, figures = run("--wave", wave, "--bits", bits_path)
    assert code == 0
    assert "out_drift_mv" not in figures


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_wave_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 127)
    _, bits_path = write_case(tmp_path, received(bits), bits)
    code, figures = run("--wave", str(tmp_path / "none.dat"), "--bits", bits_path)
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 127)
    wave, bits_path = write_case(tmp_path, received(bits), bits)
    with open(wave, "a") as handle:
        handle.write("1.0e-6 garbage\n")
    code, figures = run("--wave", wave, "--bits", bits_path)
    assert code != 0 and not figures


def test_missing_column_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 127)
    wave, bits_path = write_case(tmp_path, received(bits), bits)
    code, figures = run("--wave", wave, "--bits", bits_path, "--out", "v(nothing)")
    assert code != 0 and not figures


def test_partial_pattern_bits_fail(tmp_path):
    bits = prbs.prbs7(0x7F, 127)
    wave, bits_path = write_case(tmp_path, received(bits), bits[:100])
    code, figures = run("--wave", wave, "--bits", bits_path)
    assert code != 0 and not figures


def test_short_wave_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    rows = received(bits, tail=-300e-9)
    wave, bits_path = write_case(tmp_path, rows, bits)
    code, figures = run("--wave", wave, "--bits", bits_path)
    assert code != 0 and not figures


# ------------------------------------------------------------------------------
# Errors after ready
# ------------------------------------------------------------------------------

def merged(columns):
    """Rows on the union of the columns' breakpoints, over the span they share."""
    tables = [([t for t, _ in points], [v for _, v in points]) for points in columns]
    stop = min(ts[-1] for ts, _ in tables)
    times = sorted({t for ts, _ in tables for t in ts if t <= stop})
    return [[t] + [eye.value_at(ts, vs, t) for ts, vs in tables] for t in times]


def ready_points(rise, high=1.2, falls=False):
    if rise is None:
        return [(0.0, 0.0), (1.0, 0.0)]
    low, top = (high, 0.0) if falls else (0.0, high)
    return [(0.0, low), (rise - 0.5e-9, low), (rise + 0.5e-9, top), (1.0, top)]


READY_NAMES = ("time", "v(out)", "v(xla.outp)", "v(xla.outn)", "v(ready)")

# The ready cases run six patterns with ready at bit 200, so that a whole
# pattern lies before ready and the wave goes on for 3 us after it.
READY_RISE = START + 200 * PERIOD


def ready_case(tmp_path, bits, flips, rise, **ready):
    out = received(bits)
    decision = shifted(received(bits, flips=flips), 0.95)
    plus = [(t, 0.8 + 0.5 * v) for t, v in decision]
    minus = [(t, 0.8 - 0.5 * v) for t, v in decision]
    rows = merged([out, plus, minus, ready_points(rise, **ready)])
    return write_case(tmp_path, rows, bits, READY_NAMES)


def run_ready(wave, bits_path):
    return run("--wave", wave, "--bits", bits_path, "--diff", "v(xla.outp)", "v(xla.outn)",
               "--ready", "v(ready)", "--vdd", "1.2")


def test_errors_after_ready_count_every_pattern(tmp_path):
    # bit 199 is decided about 5 ns before ready, bit 200 about 5 ns after it
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = ready_case(tmp_path, bits, (150, 199, 200, 400, 700), READY_RISE)
    code, figures = run_ready(wave, bits_path)
    assert code == 0
    assert figures["errors"] == 1
    assert figures["errors_ready"] == 3


def test_errors_after_ready_of_a_clean_run(tmp_path):
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = ready_case(tmp_path, bits, (), READY_RISE)
    code, figures = run_ready(wave, bits_path)
    assert code == 0
    assert figures["errors_ready"] == 0


def test_errors_after_ready_of_a_swapped_pair(tmp_path):
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = ready_case(tmp_path, bits, range(len(bits)), READY_RISE)
    code, figures = run_ready(wave, bits_path)
    assert code == 0
    assert figures["errors_ready"] == len(bits) - 200


@pytest.mark.parametrize("high, passes", [(0.7, True), (0.5, False)])
def test_ready_is_read_at_half_of_vdd(tmp_path, high, passes):
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = ready_case(tmp_path, bits, (), READY_RISE, high=high)
    code, figures = run_ready(wave, bits_path)
    assert (code == 0) == passes
    assert ("errors_ready" in figures) == passes


@pytest.mark.parametrize("rise, falls", [(None, False), (START + 100 * PERIOD, True),
                                         (START + 2 * 127 * PERIOD + 30e-9, False)])
def test_ready_without_a_rise_before_the_end_fails(tmp_path, rise, falls):
    bits = prbs.prbs7(0x7F, 2 * 127)
    wave, bits_path = ready_case(tmp_path, bits, (), rise, falls=falls)
    code, figures = run_ready(wave, bits_path)
    assert code != 0 and not figures


def test_ready_column_missing_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = received(bits)
    wave, bits_path = write_case(tmp_path, with_decision(out, shifted(out, 0.95)), bits, DIFF_NAMES)
    code, figures = run_ready(wave, bits_path)
    assert code != 0 and not figures


def test_truncated_wave_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    wave, bits_path = ready_case(tmp_path, bits, (), START + 100 * PERIOD)
    text = open(wave).read()
    with open(wave, "w") as handle:
        handle.write(text[:len(text) // 2 + 7])
    code, figures = run_ready(wave, bits_path)
    assert code != 0 and not figures


# ------------------------------------------------------------------------------
# Output level after ready
# ------------------------------------------------------------------------------

WINDOW = 127 * PERIOD
LEVEL_NAMES = ("time", "v(out)", "v(ready)")


def plateaus(levels):
    """Offset of each (begin, end, level) with 1 ns edges, zero elsewhere."""
    points = [(0.0, 0.0)]
    for begin, end, level in levels:
        points += [(begin - 0.5e-9, 0.0), (begin + 0.5e-9, level),
                   (end - 0.5e-9, level), (end + 0.5e-9, 0.0)]
    points.append((1.0, 0.0))
    return points


def level_case(tmp_path, bits, rise, offset, tail=40e-9):
    out = [(t, v + d) for t, v, d in merged([received(bits, tail=tail), offset])]
    return write_case(tmp_path, merged([out, ready_points(rise)]), bits, LEVEL_NAMES)


def run_level(wave, bits_path):
    return run("--wave", wave, "--bits", bits_path, "--ready", "v(ready)", "--vdd", "1.2")


def test_level_of_a_clean_run_is_flat(tmp_path):
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = level_case(tmp_path, bits, 1.0e-6, plateaus([]))
    code, figures = run_level(wave, bits_path)
    assert code == 0
    assert figures["ready_error_mv"] == pytest.approx(0, abs=0.05)
    assert figures["ready_wander_mv"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("step", [0.04, -0.04])
def test_ready_error_uses_the_pattern_ending_at_ready(tmp_path, step):
    # The step covers the last quarter of the pattern before ready, so that
    # window reads step / 4, while one starting at ready would read all of it.
    bits = prbs.prbs7(0x7F, 6 * 127)
    rise = 1.0e-6
    offset = plateaus([(rise - WINDOW / 4, rise + 1.5e-6, step)])
    wave, bits_path = level_case(tmp_path, bits, rise, offset)
    code, figures = run_level(wave, bits_path)
    assert code == 0
    assert figures["ready_error_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["ready_wander_mv"] == pytest.approx(40.0, abs=0.1)


def test_level_of_a_decay_after_ready(tmp_path):
    # 20 mV * exp(-(t - rise) / tau) averaged over a pattern of length w that
    # ends at x is 20 mV * tau / w * (exp(-(x - w - rise) / tau) - exp(-(x - rise) / tau)).
    bits = prbs.prbs7(0x7F, 6 * 127)
    rise, tau, amplitude = 1.0e-6, 1.0e-6, 0.02
    last = START + len(bits) * PERIOD
    offset = [(k * 2e-9, amplitude * math.exp(-(k * 2e-9 - rise) / tau)) for k in range(2600)]
    wave, bits_path = level_case(tmp_path, bits, rise, offset)
    code, figures = run_level(wave, bits_path)

    def mean(end):
        return (1e3 * amplitude * tau / WINDOW
                * (math.exp(-(end - WINDOW - rise) / tau) - math.exp(-(end - rise) / tau)))

    assert code == 0
    assert figures["ready_error_mv"] == pytest.approx(mean(rise) - mean(rise + 3e-6), abs=0.1)
    assert figures["ready_error_mv"] == pytest.approx(29.4, abs=0.1)
    assert figures["ready_wander_mv"] == pytest.approx(mean(rise + WINDOW) - mean(last), abs=0.1)
    assert figures["ready_wander_mv"] == pytest.approx(13.05, abs=0.1)


@pytest.mark.parametrize("early, late", [(0.03, 0.01), (0.01, 0.03), (-0.03, 0.02),
                                         (0.02, -0.03), (0.03, -0.02), (-0.02, 0.03)])
def test_wander_takes_the_largest_distance(tmp_path, early, late):
    bits = prbs.prbs7(0x7F, 6 * 127)
    rise = 1.0e-6
    offset = plateaus([(rise + 0.1e-6, rise + 1.1e-6, early),
                       (rise + 1.6e-6, rise + 2.6e-6, late)])
    wave, bits_path = level_case(tmp_path, bits, rise, offset)
    code, figures = run_level(wave, bits_path)
    assert code == 0
    assert figures["ready_wander_mv"] == pytest.approx(1e3 * max(abs(early), abs(late)), abs=0.1)


@pytest.mark.parametrize("rise, tail", [(2.5e-6, 40e-9), (0.5e-6, 40e-9), (None, 40e-9),
                                        (START + 6 * 127 * PERIOD - 0.4e-6, 3e-6)])
def test_level_after_ready_that_cannot_be_measured_fails(tmp_path, rise, tail):
    # ready too late for 3 us more, too early for a whole pattern before it,
    # never rising, and too late for a whole pattern before the last bit
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = level_case(tmp_path, bits, rise, plateaus([]), tail=tail)
    code, figures = run_level(wave, bits_path)
    assert code == 2 and not figures


def test_level_without_the_ready_column_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 6 * 127)
    wave, bits_path = write_case(tmp_path, received(bits), bits)
    code, figures = run_level(wave, bits_path)
    assert code == 2 and not figures


# ------------------------------------------------------------------------------
# Ripple, ceiling and end level of vagc
# ------------------------------------------------------------------------------

def vagc_case(tmp_path, bits, vagc, ceiling=None, step=0.1e-9):
    out = received(bits)
    times = [out[0][0]]
    while times[-1] < out[-1][0]:
        times.append(times[-1] + step)
    columns = [[(t, vagc(t)) for t in times]]
    names = ["time", "v(out)", "v(vagc)"]
    if ceiling is not None:
        columns.append([(t, ceiling(t)) for t in times])
        names.append("v(vceil)")
    rows = merged([out] + columns)
    return write_case(tmp_path, rows, bits, names)


def run_vagc(wave, bits_path, *extra):
    return run("--wave", wave, "--bits", bits_path, "--vagc", "v(vagc)", "--vdd", "1.2", *extra)


def test_ripple_leaves_out_the_feed_through_inside_a_bit(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)

    def vagc(t):
        return (0.5 + 0.02 * math.sin(2 * math.pi * t / PERIOD)
                + 0.003 * math.sin(2 * math.pi * t / (127 * PERIOD)))

    wave, bits_path = vagc_case(tmp_path, bits, vagc)
    code, figures = run_vagc(wave, bits_path, "--ripple")
    assert code == 0
    assert figures["vagc_ripple_mv"] == pytest.approx(6.0, abs=0.2)
    assert figures["vagc_ripple_raw_mv"] == pytest.approx(46.0, abs=0.5)


def test_ripple_averages_over_exactly_one_bit(tmp_path):
    # A sine of two bits averaged over one keeps 2/pi of its amplitude; over
    # half a bit it keeps 0.90 and over two bits nothing.
    bits = prbs.prbs7(0x7F, 2 * 127)
    wave, bits_path = vagc_case(tmp_path, bits, lambda t: 0.5 + 0.01 * math.sin(math.pi * t / PERIOD))
    code, figures = run_vagc(wave, bits_path, "--ripple")
    assert code == 0
    assert figures["vagc_ripple_mv"] == pytest.approx(20.0 * 2 / math.pi, abs=0.3)
    assert figures["vagc_ripple_raw_mv"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("vagc_level, ceiling_level", [(0.8, 1.1), (1.1, 0.8)])
def test_margin_to_the_ceiling_over_the_last_pattern(tmp_path, vagc_level, ceiling_level):
    bits = prbs.prbs7(0x7F, 2 * 127)
    last = START + 127 * PERIOD

    def vagc(t):
        return vagc_level if t >= last else 0.2

    def ceiling(t):
        return ceiling_level if t >= last else 0.5

    wave, bits_path = vagc_case(tmp_path, bits, vagc, ceiling, step=0.5e-9)
    code, figures = run_vagc(wave, bits_path, "--ceiling", "v(vceil)")
    assert code == 0
    assert figures["vagc_ceiling_mv"] == pytest.approx(1e3 * ceiling_level, abs=0.5)
    assert figures["vagc_margin_mv"] == pytest.approx(1e3 * (ceiling_level - vagc_level), abs=0.5)
    assert figures["vagc_end_mv"] == figures["vagc_final_mv"]
    assert figures["vagc_end_mv"] == pytest.approx(1e3 * vagc_level, abs=0.5)


def test_ceiling_column_missing_fails(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    wave, bits_path = vagc_case(tmp_path, bits, lambda t: 0.5, step=0.5e-9)
    code, figures = run_vagc(wave, bits_path, "--ceiling", "v(vceil)")
    assert code != 0 and not figures


@pytest.mark.parametrize("option", [("--ceiling", "v(vceil)"), ("--ripple",)])
def test_vagc_figures_need_the_vagc_column(tmp_path, option):
    bits = prbs.prbs7(0x7F, 2 * 127)
    wave, bits_path = vagc_case(tmp_path, bits, lambda t: 0.5, lambda t: 1.0, step=0.5e-9)
    code, figures = run("--wave", wave, "--bits", bits_path, "--vdd", "1.2", *option)
    assert code != 0 and not figures


# ------------------------------------------------------------------------------
# Isolated bits
# ------------------------------------------------------------------------------

def held(levels, latency=2e-9, edge=0.6e-9, tail=40e-9):
    """Ramped NRZ that holds levels[k] through bit k."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        begin = START + k * PERIOD + latency
        points.append((begin + edge / 2, level))
        points.append((begin + PERIOD - edge / 2, level))
    points.append((points[-1][0] + tail, levels[-1]))
    return points


def lone_bit(bits, value, first):
    """First bit of the given value inside two neighbours of the other value on each side."""
    for k in range(first + 2, len(bits) - 2):
        window = bits[k - 2:k + 3]
        if window == [1 - value] * 2 + [value] + [1 - value] * 2:
            return k
    raise AssertionError("no lone bit")


@pytest.mark.parametrize("one_share, zero_share", [(0.6, 0.8), (0.8, 0.6)])
@pytest.mark.parametrize("with_diff", [True, False])
def test_isolated_bit_amplitude_over_the_swing(tmp_path, one_share, zero_share, with_diff):
    bits = prbs.prbs7(0x7F, 2 * 127)
    levels = [1.0 if b else 0.9 for b in bits]
    levels[lone_bit(bits, 1, 127)] = 0.9 + 0.1 * one_share
    levels[lone_bit(bits, 0, 127)] = 1.0 - 0.1 * zero_share
    out = held(levels)
    if with_diff:
        decision = shifted(received(bits), 0.95)
        rows = merged([out, [(t, 0.8 + 0.5 * v) for t, v in decision],
                       [(t, 0.8 - 0.5 * v) for t, v in decision]])
        wave, bits_path = write_case(tmp_path, rows, bits, DIFF_NAMES)
        extra = ("--diff", "v(xla.outp)", "v(xla.outn)")
    else:
        wave, bits_path = write_case(tmp_path, out, bits)
        extra = ()
    code, figures = run("--wave", wave, "--bits", bits_path, "--isolated", *extra)
    swing = 0.1 * (1 - (1 - one_share) / 64 - (1 - zero_share) / 63)
    assert code == 0
    assert figures["isolated_pct"] == pytest.approx(100 * 0.06 / swing, abs=0.1)


def test_isolated_bits_of_an_inverted_output_read_negative(tmp_path):
    bits = prbs.prbs7(0x7F, 2 * 127)
    out = held([0.9 if b else 1.0 for b in bits])
    wave, bits_path = write_case(tmp_path, out, bits)
    code, figures = run("--wave", wave, "--bits", bits_path, "--isolated")
    assert code == 0
    assert figures["isolated_pct"] == pytest.approx(-100, abs=0.5)
