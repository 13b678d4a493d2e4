# ------------------------------------------------------------------------------
# test_model.py  tests of the model bench's measurements
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_figures as figures  # noqa: E402
import prbs  # noqa: E402
from model_figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.0 / prbs.BIT_RATE


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def nrz(bits, low, high, start, step, widen=0.0):
    """Sampled NRZ with ideal edges; each run of ones ends widen UI late."""
    time, value = [], []
    count = int((start + (len(bits) + 1) * PERIOD) / step) + 1
    for n in range(count):
        t = n * step
        k = int((t - start) // PERIOD)
        if k < 0 or k >= len(bits):
            level = low
        else:
            level = high if bits[k] else low
            offset = (t - start) - k * PERIOD
            if not bits[k]:
                if k > 0 and bits[k - 1] and offset < widen * PERIOD:
                    level = high
        time.append(t)
        value.append(level)
    return time, value


def write_wrdata(path, header, rows):
    lines = [" ".join(header)]
    lines += [" ".join("%.9e" % value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Swing, means and settling
# ------------------------------------------------------------------------------

def test_swing_of_a_known_pattern():
    bits = prbs.prbs7(0x7F, 2 * 127)
    time, value = nrz(bits, 0.90, 0.98, 10e-9, PERIOD / 16)
    stop = 10e-9 + len(bits) * PERIOD
    assert figures.pattern_swing(time, value, stop - 127 * PERIOD, stop) == pytest.approx(0.08, rel=1e-3)


def test_swing_window_outside_the_wave_fails():
    time = [k * 1e-9 for k in range(100)]
    with pytest.raises(FigureError):
        figures.pattern_swing(time, [0.0] * 100, 50e-9, 200e-9)


def test_flat_output_has_no_swing():
    time = [k * 1e-10 for k in range(20000)]
    with pytest.raises(FigureError):
        figures.pattern_swing(time, [0.9] * 20000, 0.0, 1.9e-6)


def test_settling_of_an_exponential():
    tau = 0.4e-6
    time = [k * 2e-9 for k in range(5000)]
    value = [0.2 + 0.6 * (1 - math.exp(-t / tau)) for t in time]
    window = 127 * PERIOD
    settle = figures.settle_time(time, value, 0.0, time[-1], 0.06, window)
    # the mean over one pattern centred on t is sinh(x)/x above the trace
    half = window / 2 / tau
    expected = tau * math.log(10.0 * math.sinh(half) / half)
    assert settle == pytest.approx(expected, rel=0.08)


def test_settling_needs_a_positive_band():
    time = [k * 1e-9 for k in range(5000)]
    with pytest.raises(FigureError):
        figures.settle_time(time, [0.0] * 5000, 0.0, time[-1], 0.0, 0.8e-6)


# ------------------------------------------------------------------------------
# Pulse-width distortion at the decision
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("widen", [0.0, 0.1])
def test_pwd_of_widened_ones(widen):
    bits = prbs.prbs7(0x7F, 2 * 127)
    time, value = nrz(bits, -0.05, 0.05, 10e-9, PERIOD / 64, widen)
    errors, pwd = figures.decision_pwd(time, value, bits, PERIOD, 10e-9)
    assert errors == 0
    assert pwd == pytest.approx(100 * widen, abs=1.0)


def test_pwd_of_an_inverted_decision_counts_errors():
    bits = prbs.prbs7(0x7F, 2 * 127)
    time, value = nrz(bits, 0.05, -0.05, 10e-9, PERIOD / 64)
    errors, _ = figures.decision_pwd(time, value, bits, PERIOD, 10e-9)
    assert errors > 100


# ------------------------------------------------------------------------------
# Block characterisation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_zero_crossing_either_way(sign):
    xs = [0.0, 0.1, 0.2, 0.3]
    ys = [sign * (x - 0.14) for x in xs]
    assert figures.zero_crossing(xs, ys) == pytest.approx(0.14)


def test_no_zero_crossing_fails():
    with pytest.raises(FigureError):
        figures.zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])


def one_pole(frequencies, corner, high_pass=None):
    gains = []
    for f in frequencies:
        g = 1 / (1 + 1j * f / corner)
        if high_pass:
            g *= (1j * f / high_pass) / (1 + 1j * f / high_pass)
        gains.append(g)
    return gains


def test_corners_of_a_band_pass():
    frequencies = [1e5 * 10 ** (k / 40) for k in range(200)]
    gains = one_pole(frequencies, 240e6, 300e3)
    mid = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] - 10e6))
    high = figures.corner_frequency(frequencies, gains, gains[mid], "high")
    low = figures.corner_frequency(frequencies, gains, gains[mid], "low")
    assert high == pytest.approx(240e6, rel=0.03)
    assert low == pytest.approx(300e3, rel=0.03)


def test_corner_outside_the_sweep_fails():
    frequencies = [1e5 * 10 ** (k / 40) for k in range(100)]
    gains = one_pole(frequencies, 1e12)
    with pytest.raises(FigureError):
        figures.corner_frequency(frequencies, gains, gains[0], "high")


def test_fast_release_of_a_smooth_step():
    levels = [-0.05 + 0.005 * k for k in range(71)]
    currents = [1e-6 + 1e-6 * (1 + math.tanh((x - 0.12) / 0.01)) for x in levels]
    trip, sink = figures.fast_release(levels, currents)
    assert trip == pytest.approx(0.12, abs=0.002)
    assert sink == pytest.approx(2e-6, rel=0.01)


@pytest.mark.parametrize("levels, currents", [
    ([0.0, 0.1, 0.2], [1e-6, 1e-6, 1e-6]),
    ([0.0, 0.1, 0.2], [3e-6, 2e-6, 1e-6]),
    ([0.0, 0.2, 0.1], [1e-6, 2e-6, 3e-6]),
    ([0.0, 0.1, 0.2], [1e-6, 2e-6]),
])
def test_fast_release_without_a_rise_or_with_garbled_points_fails(levels, currents):
    with pytest.raises(FigureError):
        figures.fast_release(levels, currents)


# ------------------------------------------------------------------------------
# Detector waveforms and follower law
# ------------------------------------------------------------------------------

def test_sampled_interpolates_a_ramp():
    wave = figures.sampled([(0.0, 0.0), (1e-9, 1.0), (2e-9, 1.0)], 0.25e-9, 2e-9)
    assert wave == pytest.approx([0.25, 0.5, 0.75, 1.0, 1.0, 1.0, 1.0, 1.0])


def test_sampled_out_of_order_fails():
    with pytest.raises(FigureError):
        figures.sampled([(1e-9, 0.0), (0.0, 1.0)], 0.1e-9, 1e-9)


def test_low_pass_of_a_step():
    step = 1e-12
    wave = [0.0] + [1.0] * 4000
    one = figures.low_pass(wave, step, [1e-9])
    two = figures.low_pass(wave, step, [1e-9, 1e-9])
    assert one[1000] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert two[1000] == pytest.approx(1 - 2 * math.exp(-1), abs=2e-3)
    with pytest.raises(FigureError):
        figures.low_pass(wave, step, [0.0])


def test_table_value_between_points_and_beyond_the_ends():
    values = [1.0, 0.8, 0.4]
    assert figures.table_value(-0.1, 0.1, values, -0.05) == pytest.approx(0.9)
    assert figures.table_value(-0.1, 0.1, values, 0.05) == pytest.approx(0.6)
    assert figures.table_value(-0.1, 0.1, values, -1.0) == pytest.approx(1.0)
    assert figures.table_value(-0.1, 0.1, values, 1.0) == pytest.approx(0.4)


def test_table_slope_keeps_its_sign():
    first, step = -0.3, 0.002
    values = [0.9 - 3.0 * (first + step * k) for k in range(301)]
    assert figures.table_slope(first, step, values, 0.0) == pytest.approx(-3.0)
    assert figures.table_slope(first, step, [-v for v in values], 0.0) == pytest.approx(3.0)


def test_later_shares_of_an_ac_gain_below_dc():
    first, step = model.DRIVE_FIRST, model.DRIVE_STEP
    drives = [first + step * k for k in range(301)]
    later = {"gp": [0.9 - 2.8 * d for d in drives], "gn": [0.9 + 2.8 * d for d in drives],
             "out": [0.93 - 2.4 * d for d in drives]}
    core = {"pair_gain": {"gp": 2.66, "gn": 2.8, "out": 2.28}}
    shares = model.later_shares(core, later)
    assert shares["gp"] == pytest.approx(0.95)
    assert shares["gn"] == pytest.approx(1.0)
    assert shares["out"] == pytest.approx(0.95)
    core["pair_gain"]["out"] = 4.8
    with pytest.raises(model.ModelError):
        model.later_shares(core, later)


def test_drive_for_swing_of_an_inverting_table():
    first, step = -0.3, 0.002
    values = [0.9 - 3.0 * (first + step * k) for k in range(301)]
    assert figures.drive_for_swing(first, step, values, 0.3) == pytest.approx(0.1, rel=1e-4)
    assert figures.drive_for_swing(first, step, values, 0.0) == 0.0
    with pytest.raises(FigureError):
        figures.drive_for_swing(first, step, values, 2.0)


def test_thinned_keeps_the_corners_of_a_trapezoid():
    points = [(k * 1e-10, min(1.0, max(0.0, (k - 10) / 10.0))) for k in range(40)]
    kept = figures.thinned(points, 1e-6)
    assert [t for t, _ in kept] == pytest.approx([0.0, 1e-9, 2e-9, 3.9e-9])
    wave = figures.sampled(kept, 1e-10, 3.9e-9)
    assert wave == pytest.approx([v for _, v in points[1:]], abs=1e-9)


def test_follower_rate_of_a_known_wave():
    gates = [0.0, 0.1]
    rate = figures.follower_rate(gates, 0.0, 5e4, 0.05)
    assert rate == pytest.approx(5e4 * (math.exp(2.0) - 1) / 2)
    assert figures.follower_rate([0.0], 0.1, 5e4, 0.05) < 0
    with pytest.raises(FigureError):
        figures.follower_rate([], 0.0, 5e4, 0.05)


def test_follower_slope_fit_recovers_its_slope():
    gates = [0.9 + 0.1 * math.sin(k / 7.0) for k in range(400)]
    level = 0.96
    slope = 0.03
    # a bleed on the level so that the known slope balances the followers
    assert figures.follower_rate(gates, level, 5e4, slope) != 0
    other = [g + 0.02 for g in gates]
    found = figures.fit_follower_slope([gates, other], [level, level + 0.02], 5e4)
    balanced = figures.follower_rate(gates, level, 5e4, found) + figures.follower_rate(other, level + 0.02, 5e4, found)
    assert balanced == pytest.approx(0.0, abs=1.0)
    # the peak of a held square wave balances where exp(x / slope) = 2
    square = [1.0, 0.0] * 100
    assert figures.fit_follower_slope([square], [1.0 - 0.03 * math.log(2.0)], 5e4) == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("gates, levels", [([[0.9] * 10], [0.8, 0.8]), ([[0.9] * 10], [1.2])])
def test_follower_slope_without_a_balance_fails(gates, levels):
    with pytest.raises(FigureError):
        figures.fit_follower_slope(gates, levels, 5e4)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_amplitude_error_takes_the_worst_level_in_either_order():
    transistors = {10e-6: 0.087, 1e-3: 0.070}
    model_low = {10e-6: 0.087 * 10 ** (0.3 / 20), 1e-3: 0.070 * 10 ** (-0.8 / 20)}
    worst, where = figures.amplitude_error_db(model_low, transistors)
    assert worst == pytest.approx(0.8, abs=1e-6) and where == 1e-3
    model_high = {10e-6: 0.087 * 10 ** (-0.8 / 20), 1e-3: 0.070 * 10 ** (0.3 / 20)}
    worst, where = figures.amplitude_error_db(model_high, transistors)
    assert worst == pytest.approx(0.8, abs=1e-6) and where == 10e-6


def test_amplitude_error_of_a_factor_two():
    worst, _ = figures.amplitude_error_db({1e-3: 0.14}, {1e-3: 0.07})
    assert worst == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("model_swings", [{10e-6: 0.08}, {10e-6: 0.08, 1e-3: 0.0}])
def test_amplitude_error_with_a_missing_or_empty_level_fails(model_swings):
    with pytest.raises(FigureError):
        figures.amplitude_error_db(model_swings, {10e-6: 0.08, 1e-3: 0.07})


def test_sensitivity_at_80_na():
    dbm, swing = figures.sensitivity(80e-9)
    assert swing == pytest.approx(960e-9)
    assert dbm == pytest.approx(-32.04, abs=0.02)
    assert figures.sensitivity(160e-9)[0] == pytest.approx(dbm + 3.01, abs=0.01)


def test_dynamic_range_from_the_sensitivity():
    _, swing = figures.sensitivity(80e-9)
    assert figures.dynamic_range_db(1e-3, swing) == pytest.approx(30.18, abs=0.01)


@pytest.mark.parametrize("noise", [0.0, -1e-9, float("nan")])
def test_sensitivity_of_no_noise_fails(noise):
    with pytest.raises(FigureError):
        figures.sensitivity(noise)


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def test_wrdata_columns_real_and_complex(tmp_path):
    path = tmp_path / "ac.dat"
    write_wrdata(path, ["frequency", "v(a)", "v(a)", "v(b)"],
                 [[1e6, 1.0, -1.0, 3.0], [2e6, 0.5, -0.5, 2.0]])
    scale, (a, b) = figures.read_columns(path, ["~v(a)", "v(b)"])
    assert scale == [1e6, 2e6]
    assert a == [complex(1, -1), complex(0.5, -0.5)]
    assert b == [3.0, 2.0]


@pytest.mark.parametrize("rows", [
    ["time v(out)", "0 1", "1e-9 oops"],
    ["time v(out)", "0 1", "1e-9 nan"],
    ["time v(out)", "0 1", "1e-9 1 2"],
])
def test_garbled_wrdata_fails(tmp_path, rows):
    path = tmp_path / "w.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(FigureError):
        figures.read_columns(path, ["v(out)"])


def test_wrdata_without_the_column_fails(tmp_path):
    path = tmp_path / "w.dat"
    write_wrdata(path, ["time", "v(out)"], [[0, 1], [1e-9, 1]])
    with pytest.raises(FigureError):
        figures.read_columns(path, ["v(xdut.vagc)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(FigureError):
        figures.read_columns(tmp_path / "none.dat", ["v(out)"])


@pytest.mark.parametrize("text", ["0 1.0 0.9 0.0\n", "0 1.0 0.9 0.0 0.1\n0 0.5 0.9 0.0 0.1\n",
                                  "x 1.0 0.9 0.0 0.1\n", ""])
def test_garbled_model_samples_fail(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(FigureError):
        figures.read_samples(path)


# ------------------------------------------------------------------------------
# Bench helpers
# ------------------------------------------------------------------------------

def test_sweep_levels_in_optical_decibels():
    levels = model.sweep_levels()
    assert levels[0] == pytest.approx(1e-6)
    assert levels[-1] == pytest.approx(2e-3)
    assert 10 * math.log10(levels[1] / levels[0]) == pytest.approx(1.0)
    assert len(levels) == 35


def test_copy_device_keeps_model_and_sizes():
    words = "XCint vagc zero cap_cmim w=57.7u l=57.7u".split()
    assert model.copy_device(words, "Xcint", ["ncint", "0"]) == "Xcint ncint 0 cap_cmim w=57.7u l=57.7u"
    with pytest.raises(model.ModelError):
        model.copy_device(words, "Xcint", ["ncint", "0", "0"])


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------

def run_case(tmp_path, light):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not on the path")
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-o", str(vvp),
                    str(ROOT / "model" / "rx_model.sv"), str(ROOT / "benches" / "model_tb.sv")],
                   check=True)
    samples = tmp_path / "samples.txt"
    return subprocess.run(["vvp", "-n", str(vvp), "+stimulus=%s" % light,
                           "+events=%s" % (CASES / "model_dark_events.txt"),
                           "+windows=%s" % (CASES / "model_dark_windows.txt"),
                           "+samples=%s" % samples, "+end=3000"],
                          capture_output=True, text=True), samples


def test_dark_wake_up_in_the_model(tmp_path):
    result, samples = run_case(tmp_path, CASES / "model_dark_light.txt")
    assert result.returncode == 0, result.stdout
    time, out, vagc, _ = figures.read_samples(samples)[0]
    assert max(vagc) < 0.01
    # the dark level of out lies near three quarters of vdd at every corner
    assert 0.7 < sum(out) / len(out) < 1.1
    assert max(out) - min(out) < 0.002


def test_garbled_stimulus_stops_the_model(tmp_path):
    result, _ = run_case(tmp_path, CASES / "model_garbled_light.txt")
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Sequencer counts and comparison runs
# ------------------------------------------------------------------------------

SEQUENCER = """
  localparam int unsigned RELEASE_COUNT = 20;
  localparam int unsigned GEAR_COUNT    = 32;
  localparam int unsigned READY_COUNT   = 35;
"""


def test_sequence_counts_from_the_rtl():
    assert model.sequence_counts(SEQUENCER) == {"release": 20, "gear": 32, "ready": 35}
    text = (ROOT / "rtl" / "rx_sequencer.sv").read_text()
    counts = model.sequence_counts(text)
    assert counts["release"] < counts["gear"] <= counts["ready"]


@pytest.mark.parametrize("text", [
    SEQUENCER.replace("GEAR_COUNT", "GEAR_CNT"),
    SEQUENCER.replace("= 32", "= 12"),
    SEQUENCER + "  localparam int unsigned READY_COUNT = 36;\n",
    SEQUENCER.replace("= 20;", "= twenty;"),
])
def test_missing_garbled_or_disordered_counts_fail(text):
    with pytest.raises(model.ModelError):
        model.sequence_counts(text)


COUNTS = {"release": 20, "gear": 32, "ready": 35}


def test_wake_events_follow_the_counts():
    events, ready = model.wake_events(1e-6, COUNTS)
    bias = 1e-6 + model.SYNC_CLOCKS * model.CLOCK_PERIOD
    assert [e[1:] for e in events] == [(1, 1, 0), (1, 0, 0), (1, 0, 1)]
    assert events[0][0] == pytest.approx(bias)
    assert events[1][0] - bias == pytest.approx(20 * model.CLOCK_PERIOD)
    assert events[2][0] - bias == pytest.approx(32 * model.CLOCK_PERIOD)
    assert ready - bias == pytest.approx(35 * model.CLOCK_PERIOD)


def test_wake_sources_follow_the_events():
    events = [(0.0, 0, 1, 0), (1.0e-6, 1, 1, 0), (2.0e-6, 1, 0, 0), (3.0e-6, 1, 0, 1)]
    text = model.wake_sources({"vdd": 1.2}, events)
    en, pre, slow = text.splitlines()
    assert en.split("PWL(")[1] == "0.0000e+00 0.0000 1.0000e-06 0.0000 1.0010e-06 1.2000)"
    assert pre.split("PWL(")[1] == "0.0000e+00 1.2000 2.0000e-06 1.2000 2.0010e-06 0.0000)"
    assert slow.split("PWL(")[1] == "0.0000e+00 0.0000 3.0000e-06 0.0000 3.0010e-06 1.2000)"


def test_wake_sources_hold_without_events():
    text = model.wake_sources({"vdd": 1.2}, [(0.0, 1, 0, 1)])
    en, pre, slow = text.splitlines()
    assert en.endswith("PWL(0.0000e+00 1.2000)")
    assert pre.endswith("PWL(0.0000e+00 0.0000)")
    assert slow.endswith("PWL(0.0000e+00 1.2000)")


@pytest.mark.parametrize("level", [10e-6, 1e-3])
def test_comparison_window_is_the_last_pattern_after_ready(level):
    points, events, first, stop = model.comparison(level, COUNTS)
    start = model.COMPARE_ENABLE - model.LIGHT_LEAD
    _, ready = model.wake_events(model.COMPARE_ENABLE, COUNTS)
    assert stop - first == pytest.approx(model.PATTERN / prbs.BIT_RATE)
    assert stop - start == pytest.approx(model.COMPARE_PATTERNS * model.PATTERN / prbs.BIT_RATE)
    assert points[-1][0] == pytest.approx(stop)
    assert events[0] == (0.0, 0, 1, 0)
    assert first > ready


def test_comparison_window_before_ready_fails(monkeypatch):
    monkeypatch.setattr(model, "COMPARE_PATTERNS", 3)
    with pytest.raises(model.ModelError):
        model.comparison(10e-6, COUNTS)


def test_hold_levels_span_the_sweep():
    levels = model.hold_levels()
    assert levels[0] == pytest.approx(model.HOLD_FIRST)
    assert levels[-1] == pytest.approx(model.HOLD_LAST)
    assert levels[1] - levels[0] == pytest.approx(model.HOLD_STEP)
