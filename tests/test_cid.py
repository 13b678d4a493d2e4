# ------------------------------------------------------------------------------
# test_cid.py  known answers for runs of one bit
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)

import eye          # noqa: E402
import prbs         # noqa: E402
from test_eye import PERIOD, START, merged, ready_points, received, shifted  # noqa: E402

TOOL = os.path.join(HERE, "..", "tools", "cid.py")
PRBS_TOOL = os.path.join(HERE, "..", "tools", "prbs.py")
RUNS = [(576, 1, 72), (775, 0, 72)]
READY = 2.0e-6
NAMES = ("time", "v(ready)", "v(p5)", "v(n5)", "v(p1)", "v(n1)")


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_runs_go_in_at_their_sent_bit_and_the_prbs_resumes():
    plain = prbs.prbs7(0x7F, 6 * 127)
    bits, placed = prbs.insert_runs(plain, RUNS)
    assert placed == [(576, 647, 1), (775, 846, 0)]
    assert len(bits) == 6 * 127 + 144
    assert bits[:576] == plain[:576]
    assert bits[576:648] == [1] * 72
    assert bits[648:775] == plain[576:703]
    assert bits[775:847] == [0] * 72
    assert bits[847:] == plain[703:]


@pytest.mark.parametrize("runs", [[(775, 0, 72), (576, 1, 72)], [(576, 1, 72), (600, 0, 10)],
                                  [(900, 1, 4)], [(10, 2, 4)], [(10, 1, 0)]])
def test_runs_out_of_order_overlapping_past_the_end_or_malformed_are_refused(runs):
    with pytest.raises(ValueError):
        prbs.insert_runs(prbs.prbs7(0x7F, 6 * 127), runs)


def generate(tmp_path, name, *extra):
    done = subprocess.run([sys.executable, PRBS_TOOL, "--name", name, "--ipp", "1e-3",
                           "--patterns", "6", "--spice", str(tmp_path / (name + ".spice")),
                           "--bits", str(tmp_path / (name + ".json"))] + list(extra),
                          capture_output=True, text=True)
    return done.returncode, tmp_path / (name + ".json")


def test_bits_file_records_where_each_run_starts_and_ends(tmp_path):
    code, path = generate(tmp_path, "light", "--run", "576:1:72", "--run", "775:0:72")
    assert code == 0
    record = json.loads(path.read_text())
    ones, zeros = record["runs"]
    assert (ones["value"], ones["first_bit"], ones["last_bit"]) == (1, 576, 647)
    assert (zeros["value"], zeros["first_bit"], zeros["last_bit"]) == (0, 775, 846)
    assert ones["start_time"] == pytest.approx(START + 576 * PERIOD)
    assert zeros["end_time"] == pytest.approx(START + 847 * PERIOD)
    bits, _, _, runs = eye.read_record(str(path))
    assert runs == [(576, 647, 1), (775, 846, 0)]
    assert len(bits) == 906


@pytest.mark.parametrize("run", ["576:1", "576:1:x", "a:b:c"])
def test_garbled_run_is_refused(tmp_path, run):
    code, path = generate(tmp_path, "light", "--run", run)
    assert code != 0 and not path.exists()


def test_run_that_the_bits_do_not_show_fails_to_read(tmp_path):
    code, path = generate(tmp_path, "light", "--run", "576:1:72")
    record = json.loads(path.read_text())
    record["runs"][0]["value"] = 0
    path.write_text(json.dumps(record))
    with pytest.raises(eye.MeasureError):
        eye.read_record(str(path))


def test_light_steps_up_and_back_down():
    bits = prbs.prbs7(0x7F, 4 * 127)
    low, high = prbs.levels(5e-6, 11.0)
    points = prbs.waveform(bits, low, high, START, step_bit=200, ratio=200.0, step_back_bit=300)
    times, currents = [p[0] for p in points], [p[1] for p in points]
    for k, scale in ((150, 1.0), (250, 200.0), (350, 1.0)):
        level = high if bits[k] else low
        assert eye.value_at(times, currents, START + (k + 0.5) * PERIOD) == pytest.approx(scale * level)


# ------------------------------------------------------------------------------
# Errors in and after the runs
# ------------------------------------------------------------------------------

def case(tmp_path, flips_5u=(), flips_1m=(), ready=READY, runs=RUNS, end=None, swap=False):
    bits, placed = prbs.insert_runs(prbs.prbs7(0x7F, 6 * 127), runs)
    columns = [ready_points(ready)]
    for flips in (flips_5u, flips_1m):
        decision = shifted(received(bits, flips=flips), 0.95)
        plus = [(t, 0.8 + 0.5 * v) for t, v in decision]
        minus = [(t, 0.8 - 0.5 * v) for t, v in decision]
        columns += [minus, plus] if swap else [plus, minus]
    rows = [row for row in merged(columns) if end is None or row[0] <= end]
    wave = tmp_path / "cid.dat"
    with open(wave, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join("%.9e" % x for x in row) + "\n")
    record = {"bit_period": PERIOD, "start": START, "bits": bits,
              "runs": [{"value": value, "first_bit": first, "last_bit": last}
                       for first, last, value in placed]}
    bits_path = tmp_path / "bits.json"
    bits_path.write_text(json.dumps(record))
    return str(wave), str(bits_path)


def run(wave, bits_path, *extra):
    done = subprocess.run([sys.executable, TOOL, "--wave", wave, "--ready", "v(ready)",
                           "--vdd", "1.2",
                           "--level", "5u", bits_path, "v(p5)", "v(n5)",
                           "--level", "1m", bits_path, "v(p1)", "v(n1)"] + list(extra),
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_clean_runs_have_no_errors(tmp_path):
    code, figures = run(*case(tmp_path))
    assert code == 0
    for label in ("5u", "1m"):
        assert figures["errors_before_" + label] == 0
        assert figures["errors_" + label] == 0


def test_errors_fall_in_their_runs_and_the_40_bits_after(tmp_path):
    # bits 648 to 687 follow the ones and 847 to 886 the zeros; 700, 900 and
    # 500 lie outside both
    flips_5u = (500, 600, 650, 687, 688, 700, 780, 790, 850)
    flips_1m = (610, 886, 887, 900)
    code, figures = run(*case(tmp_path, flips_5u, flips_1m))
    assert code == 0
    assert figures["errors_before_5u"] == 1
    assert figures["errors_ones_5u"] == 1
    assert figures["errors_after_ones_5u"] == 2
    assert figures["errors_zeros_5u"] == 2
    assert figures["errors_after_zeros_5u"] == 1
    assert figures["errors_5u"] == 6
    assert figures["errors_ones_1m"] == 1
    assert figures["errors_after_ones_1m"] == 0
    assert figures["errors_zeros_1m"] == 0
    assert figures["errors_after_zeros_1m"] == 1
    assert figures["errors_1m"] == 2


def test_swapped_pair_fails_every_bit_of_the_runs(tmp_path):
    code, figures = run(*case(tmp_path, swap=True))
    assert code == 0
    assert figures["errors_5u"] == 2 * (72 + 40)
    assert figures["errors_1m"] == 2 * (72 + 40)


def test_runs_too_soon_after_ready_fail(tmp_path):
    code, figures = run(*case(tmp_path, ready=START + 576 * PERIOD - 1.5 * 127 * PERIOD))
    assert code != 0 and not figures


def test_ready_that_never_rises_fails(tmp_path):
    code, figures = run(*case(tmp_path, ready=None))
    assert code != 0 and not figures


def test_bits_without_runs_fail(tmp_path):
    code, figures = run(*case(tmp_path, runs=[]))
    assert code != 0 and not figures


def test_wave_ending_before_the_40_bits_after_fails(tmp_path):
    # the 40th bit after the zeros, bit 886, is decided about 5 ns into it
    code, figures = run(*case(tmp_path, end=START + 886 * PERIOD + 4e-9))
    assert code != 0 and not figures


def test_missing_decision_column_fails(tmp_path):
    wave, bits_path = case(tmp_path)
    done = subprocess.run([sys.executable, TOOL, "--wave", wave, "--ready", "v(ready)",
                           "--vdd", "1.2", "--level", "5u", bits_path, "v(p5)", "v(x)"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout


def test_truncated_wave_fails(tmp_path):
    wave, bits_path = case(tmp_path)
    text = open(wave).read()
    with open(wave, "w") as handle:
        handle.write(text[:len(text) - 25])
    code, figures = run(wave, bits_path)
    assert code != 0 and not figures
