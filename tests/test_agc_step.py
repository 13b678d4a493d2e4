# ------------------------------------------------------------------------------
# test_agc_step.py  known answers for the light-step measurement
# ------------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "agc_step.py")

PERIOD = 1.0 / 155.52e6
START = 10e-9
PATTERNS = 8
STEP_TIME = START + 4 * 127 * PERIOD
END = START + PATTERNS * 127 * PERIOD


# ------------------------------------------------------------------------------
# Synthetic gain-control traces
# ------------------------------------------------------------------------------

def underdamped(before, after, zeta, omega):
    """Second-order step from before to after at STEP_TIME."""
    damped = omega * math.sqrt(1 - zeta * zeta)

    def trace(t):
        if t < STEP_TIME:
            return before
        x = t - STEP_TIME
        envelope = math.exp(-zeta * omega * x)
        shape = math.cos(damped * x) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * x)
        return after - (after - before) * envelope * shape
    return trace


def exponential(before, after, tau):
    def trace(t):
        if t < STEP_TIME:
            return before
        return after - (after - before) * math.exp(-(t - STEP_TIME) / tau)
    return trace


def write_case(tmp_path, traces, step=True):
    names = ["time"] + ["v(t%d)" % k for k in range(len(traces))]
    wave = tmp_path / "wave.dat"
    with open(wave, "w") as handle:
        handle.write(" ".join(names) + "\n")
        t = 0.0
        while t <= END + 20e-9:
            handle.write(" ".join("%.9e" % x for x in [t] + [f(t) for f in traces]) + "\n")
            t += 2e-9
    record = {"bit_period": PERIOD, "start": START, "bits": [1, 0] * (PATTERNS * 127 // 2)}
    if step:
        record["step_time"] = STEP_TIME
        record["step_ratio"] = 2.0
    bits = tmp_path / "bits.json"
    bits.write_text(json.dumps(record))
    return str(wave), str(bits)


def run(wave, bits, count):
    args = [sys.executable, TOOL, "--wave", wave, "--bits", bits]
    for k in range(count):
        args += ["--trace", "l%d=v(t%d)" % (k, k)]
    done = subprocess.run(args, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def band_exit(trace, before, after):
    """Last time the trace lies outside 10 % of the step, on a fine grid."""
    last = STEP_TIME
    t = STEP_TIME
    while t < END:
        if abs(trace(t) - after) > 0.1 * abs(after - before):
            last = t
        t += 1e-9
    return last - STEP_TIME


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

OMEGA = 2 * math.pi * 0.6e6


def test_underdamped_overshoot_and_settling(tmp_path):
    trace = underdamped(0.5, 0.7, 0.5, OMEGA)
    code, figures = run(*write_case(tmp_path, [trace]), 1)
    assert code == 0
    assert figures["step_mv_l0"] == pytest.approx(200, abs=1)
    assert figures["drift_before_mv_l0"] < 0.1
    # exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 % at zeta 0.5
    assert figures["overshoot_pct_l0"] == pytest.approx(16.3, abs=1.0)
    assert figures["settle_us_l0"] == pytest.approx(1e6 * band_exit(trace, 0.5, 0.7), rel=0.08)


def test_ripple_that_follows_the_pattern_is_not_overshoot(tmp_path):
    clean = underdamped(0.5, 0.7, 0.5, OMEGA)
    pattern = 127 * PERIOD

    def trace(t):
        return clean(t) + 0.03 * math.sin(2 * math.pi * t / pattern)
    code, figures = run(*write_case(tmp_path, [trace]), 1)
    assert code == 0
    assert figures["step_mv_l0"] == pytest.approx(200, abs=1)
    assert figures["overshoot_pct_l0"] == pytest.approx(16.3, abs=1.0)
    assert figures["settle_us_l0"] == pytest.approx(1e6 * band_exit(clean, 0.5, 0.7), rel=0.08)


def test_exponential_has_no_overshoot(tmp_path):
    tau = 0.3e-6
    code, figures = run(*write_case(tmp_path, [exponential(0.4, 0.6, tau)]), 1)
    assert code == 0
    assert figures["overshoot_pct_l0"] < 0.5
    # the band of 10 % is left at tau ln 10 = 0.69 us
    assert figures["settle_us_l0"] == pytest.approx(0.69, abs=0.05)


def test_step_down_overshoot_reads_below_final(tmp_path):
    code, figures = run(*write_case(tmp_path, [underdamped(0.7, 0.5, 0.5, OMEGA)]), 1)
    assert code == 0
    assert figures["step_mv_l0"] == pytest.approx(-200, abs=1)
    assert figures["overshoot_pct_l0"] == pytest.approx(16.3, abs=1.0)


def test_approach_from_below_is_no_overshoot(tmp_path):
    code, figures = run(*write_case(tmp_path, [exponential(0.7, 0.5, 0.2e-6)]), 1)
    assert code == 0
    assert figures["overshoot_pct_l0"] < 0.5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_traces_in_both_orders(tmp_path, order):
    fast = 2 * OMEGA
    traces = [underdamped(0.5, 0.7, 0.7, fast), underdamped(0.5, 0.7, 0.3, fast)]
    traces = [traces[k] for k in order]
    code, figures = run(*write_case(tmp_path, traces), 2)
    assert code == 0
    # zeta 0.3 gives 37.2 %, zeta 0.7 gives 4.6 %
    assert figures["step_overshoot_pct"] == pytest.approx(37.2, abs=1.5)
    assert figures["step_settle_us"] == pytest.approx(
        max(figures["settle_us_l0"], figures["settle_us_l1"]))


def test_drift_before_the_step(tmp_path):
    # a ramp of 10 mV a pattern before the step
    slope = 10e-3 / (127 * PERIOD)

    def trace(t):
        return 0.3 + slope * min(t, STEP_TIME) + (0.2 if t >= STEP_TIME else 0.0)
    code, figures = run(*write_case(tmp_path, [trace]), 1)
    assert code == 0
    assert figures["drift_before_mv_l0"] == pytest.approx(10, abs=0.3)
    assert figures["step_drift_before_mv"] == pytest.approx(10, abs=0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_drift_before_in_both_orders(tmp_path, order):
    def ramp(millivolts):
        slope = millivolts * 1e-3 / (127 * PERIOD)
        return lambda t: 0.3 + slope * min(t, STEP_TIME) + (0.2 if t >= STEP_TIME else 0.0)
    traces = [ramp(4), ramp(12)]
    traces = [traces[k] for k in order]
    code, figures = run(*write_case(tmp_path, traces), 2)
    assert code == 0
    assert figures["step_drift_before_mv"] == pytest.approx(12, abs=0.3)


def test_idle_trace_is_left_out_of_the_worst(tmp_path):
    traces = [lambda t: 0.01, underdamped(0.5, 0.7, 0.5, OMEGA)]
    code, figures = run(*write_case(tmp_path, traces), 2)
    assert code == 0
    assert figures["step_idle_l0"] == 1
    assert figures["step_overshoot_pct"] == pytest.approx(16.3, abs=1.0)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_every_trace_idle_fails(tmp_path):
    code, figures = run(*write_case(tmp_path, [lambda t: 0.01]), 1)
    assert code != 0
    assert "step_overshoot_pct" not in figures


def test_missing_column_fails(tmp_path):
    wave, bits = write_case(tmp_path, [exponential(0.4, 0.6, 0.3e-6)])
    code, figures = run(wave, bits, 2)
    assert code != 0
    assert not figures


def test_bits_without_step_fail(tmp_path):
    code, figures = run(*write_case(tmp_path, [exponential(0.4, 0.6, 0.3e-6)], step=False), 1)
    assert code != 0
    assert not figures


def test_garbled_wave_fails(tmp_path):
    wave, bits = write_case(tmp_path, [exponential(0.4, 0.6, 0.3e-6)])
    with open(wave, "a") as handle:
        handle.write("1e-5 abc\n")
    code, figures = run(wave, bits, 1)
    assert code != 0
    assert not figures


def test_short_wave_fails(tmp_path):
    wave, bits = write_case(tmp_path, [exponential(0.4, 0.6, 0.3e-6)])
    lines = open(wave).read().splitlines()
    open(wave, "w").write("\n".join(lines[: len(lines) // 2]) + "\n")
    code, figures = run(wave, bits, 1)
    assert code != 0
    assert not figures


# ------------------------------------------------------------------------------
# Step stimulus
# ------------------------------------------------------------------------------

sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import prbs  # noqa: E402


def test_stimulus_levels_scale_at_the_step():
    bits = prbs.prbs7(0x7F, 4 * 127)
    low, high = prbs.levels(10e-6, 11.0)
    points = prbs.waveform(bits, low, high, START, step_bit=2 * 127, ratio=2.0)
    step = START + 2 * 127 * PERIOD
    before = {round(i, 12) for t, i in points if START + PERIOD < t < step - PERIOD}
    after = {round(i, 12) for t, i in points if t > step + PERIOD}
    assert before == {round(low, 12), round(high, 12)}
    assert after == {round(2 * low, 12), round(2 * high, 12)}
