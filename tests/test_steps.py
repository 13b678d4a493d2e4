# ------------------------------------------------------------------------------
# test_steps.py  known answers for the light-step measurement
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)

import prbs  # noqa: E402
from test_eye import PERIOD, START, merged, ready_points, received, shifted  # noqa: E402

TOOL = os.path.join(HERE, "..", "tools", "steps.py")
UP_BIT = 548
DOWN_BIT = 1056
UP = START + UP_BIT * PERIOD
DOWN = START + DOWN_BIT * PERIOD
WINDOW = 127 * PERIOD
NAMES = ("time", "v(xdut.vagc)", "v(ready)", "v(xla.outp)", "v(xla.outn)")
# received() puts the eye's centre half a bit after its 2 ns latency
DELAY = 2e-9 + PERIOD / 2


def flat(t):
    return 0.3


def case(tmp_path, flips=(), vagc=flat, ready=2.0e-6, end=None, back=True):
    bits = prbs.prbs7(0x7F, 12 * 127)
    decision = shifted(received(bits, flips=flips), 0.95)
    plus = [(t, 0.8 + 0.5 * v) for t, v in decision]
    minus = [(t, 0.8 - 0.5 * v) for t, v in decision]
    stop = plus[-1][0]
    grid = [k * 2e-9 for k in range(int(stop / 2e-9) + 1)] + [stop]
    columns = [[(t, vagc(t)) for t in grid], ready_points(ready), plus, minus]
    rows = [row for row in merged(columns) if end is None or row[0] <= end]
    wave = tmp_path / "steps.dat"
    with open(wave, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join("%.9e" % x for x in row) + "\n")
    record = {"bit_period": PERIOD, "start": START, "bits": bits, "step_time": UP, "step_ratio": 200}
    if back:
        record["step_back_time"] = DOWN
    bits_path = tmp_path / "bits.json"
    bits_path.write_text(json.dumps(record))
    return str(wave), str(bits_path)


def run(wave, bits_path):
    done = subprocess.run([sys.executable, TOOL, "--wave", wave, "--bits", bits_path,
                           "--diff", "v(xla.outp)", "v(xla.outn)", "--vagc", "v(xdut.vagc)",
                           "--ready", "v(ready)", "--vdd", "1.2"],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def after(bit, since):
    return 1e6 * (START + bit * PERIOD + DELAY - since)


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

PRBS_TOOL = os.path.join(HERE, "..", "tools", "prbs.py")


def generate(tmp_path, *steps):
    done = subprocess.run([sys.executable, PRBS_TOOL, "--name", "light", "--ipp", "5e-6",
                           "--patterns", "12", "--spice", str(tmp_path / "light.spice"),
                           "--bits", str(tmp_path / "light.json")] + list(steps),
                          capture_output=True, text=True)
    return done.returncode, tmp_path / "light.json"


def test_bits_file_records_both_steps(tmp_path):
    code, path = generate(tmp_path, "--step-bit", "548", "--step-ratio", "200",
                          "--step-back-bit", "1056")
    assert code == 0
    record = json.loads(path.read_text())
    assert record["step_time"] == pytest.approx(UP)
    assert record["step_back_time"] == pytest.approx(DOWN)
    assert record["step_ratio"] == 200


@pytest.mark.parametrize("steps", [("--step-back-bit", "1056"),
                                   ("--step-bit", "1056", "--step-back-bit", "548"),
                                   ("--step-bit", "548", "--step-back-bit", "1524"),
                                   ("--step-bit", "0")])
def test_steps_out_of_order_or_outside_the_bits_are_refused(tmp_path, steps):
    code, path = generate(tmp_path, *steps)
    assert code != 0 and not path.exists()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_steps_read_zero(tmp_path):
    code, figures = run(*case(tmp_path))
    assert code == 0
    assert figures["step_up_us"] == 0
    assert figures["errors_up"] == 0
    assert figures["errors_down"] == 0
    assert figures["step_down_us"] == 0
    assert figures["level_before_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["down_span_us"] == pytest.approx(after(12 * 127 - 1, DOWN),
                                                    abs=0.002)


@pytest.mark.parametrize("flips, last_up, late", [((560, 700), 700, 0),
                                                  ((560, 800, 1000), 1000, 2),
                                                  ((1000, 560), 1000, 1),
                                                  ((780, 781), 781, 1)])
def test_errors_after_the_step_up(tmp_path, flips, last_up, late):
    # 1.5 us after the step up falls between the decisions of bits 780 and 781
    code, figures = run(*case(tmp_path, flips))
    assert code == 0
    assert figures["step_up_us"] == pytest.approx(after(last_up, UP), abs=0.002)
    assert figures["errors_up"] == late
    assert figures["errors_down"] == 0


@pytest.mark.parametrize("flips", [(1100, 1200), (1200, 1100)])
def test_errors_after_the_step_down(tmp_path, flips):
    code, figures = run(*case(tmp_path, flips + (400,)))
    assert code == 0
    assert figures["errors_down"] == 2
    assert figures["step_down_us"] == pytest.approx(after(1200, DOWN), abs=0.002)
    assert figures["errors_up"] == 0
    assert figures["step_up_us"] == 0


@pytest.mark.parametrize("slope", [8e-3, -8e-3])
def test_level_before_over_two_half_patterns(tmp_path, slope):
    # a ramp of 8 mV a pattern moves the mean of half a pattern by 4 mV
    def vagc(t):
        return 0.3 + slope * (t - UP) / WINDOW if t > UP - WINDOW else 0.3 - slope
    code, figures = run(*case(tmp_path, vagc=vagc))
    assert code == 0
    assert figures["level_before_mv"] == pytest.approx(4.0, abs=0.05)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_step_too_soon_after_ready_fails(tmp_path):
    code, figures = run(*case(tmp_path, ready=UP - 1.4 * WINDOW))
    assert code != 0 and not figures


def test_ready_that_never_rises_fails(tmp_path):
    code, figures = run(*case(tmp_path, ready=None))
    assert code != 0 and not figures


def test_bits_without_the_step_down_fail(tmp_path):
    code, figures = run(*case(tmp_path, back=False))
    assert code != 0 and not figures


def test_wave_ending_at_the_step_down_fails(tmp_path):
    code, figures = run(*case(tmp_path, end=DOWN + 2e-9))
    assert code != 0 and not figures


def test_truncated_wave_fails(tmp_path):
    wave, bits_path = case(tmp_path)
    text = open(wave).read()
    with open(wave, "w") as handle:
        handle.write(text[:len(text) - 30])
    code, figures = run(wave, bits_path)
    assert code != 0 and not figures


def test_missing_vagc_column_fails(tmp_path):
    wave, bits_path = case(tmp_path)
    text = open(wave).read().replace("v(xdut.vagc)", "v(vagc)", 1)
    with open(wave, "w") as handle:
        handle.write(text)
    code, figures = run(wave, bits_path)
    assert code != 0 and not figures
