# ------------------------------------------------------------------------------
# test_plot_curves.py  readers and helpers of the datasheet plots
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import plot_curves as plot  # noqa: E402
import prbs  # noqa: E402
from plot_curves import PlotError  # noqa: E402

CASES = HERE / "cases" / "plots"
PERIOD = 1.0 / 155.52e6


# ------------------------------------------------------------------------------
# Model sweep and compare lines
# ------------------------------------------------------------------------------

def test_sweep_case():
    rows = plot.read_sweep(CASES / "model_sweep.csv")
    assert [row["ipp_ua"] for row in rows] == [1.0, 10.0, 100.0, 1000.0, 2000.0]
    assert rows[2]["out_pp_mv"] == pytest.approx(61.54)
    assert rows[3]["vagc_mv"] == pytest.approx(1041.70)
    assert rows[1]["pwd_pct"] == pytest.approx(3.125)
    assert rows[0]["pwd_pct"] is None and rows[0]["errors"] == 127
    assert rows[4]["errors"] == 3


@pytest.mark.parametrize("text, message", [
    ("ipp_ua,out_pp_mv,errors,pwd_pct\n1,2,0,1\n10,3,0,1\n", "header"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n1,2,0,1,5\n10,3,0\n", "3 fields"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n1,2,0,1,5\n10,abc,0,1,5\n", "not a number"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n1,2,0,1,5\n10,3,0,open,5\n", "not a number"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n1,2,0,1,5\n10,3,1.5,1,5\n", "not a count"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n10,2,0,1,5\n1,3,0,1,5\n", "does not rise"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n1,2,0,1,5\n10,nan,0,1,5\n", "not finite"),
    ("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n1,2,0,1,5\n", "fewer than two"),
    ("", "header"),
])
def test_sweep_garbled(tmp_path, text, message):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plot.read_sweep(path)


def test_sweep_missing(tmp_path):
    with pytest.raises(PlotError, match="model_sweep.csv"):
        plot.read_sweep(tmp_path / "model_sweep.csv")


def test_compare_case():
    points = plot.read_compare(CASES / "command.log")
    assert points == [(10.0, 4.21, 4.08), (46.0, 19.6, 18.9),
                      (215.0, 84.3, 86.0), (1000.0, 117.5, 118.2)]


def test_compare_with_vagc(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("compare    46.0 uA p-p: transistors  112.28 mV, model  114.24 mV; "
                    "vagc   874.6 mV, model   875.6 mV\n"
                    "compare    10.0 uA p-p: transistors  141.90 mV, model  147.43 mV; "
                    "vagc     0.0 mV, model    54.7 mV\n")
    assert plot.read_compare(path) == [(46.0, 112.28, 114.24), (10.0, 141.9, 147.43)]


def test_compare_garbled(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("compare    10.0 uA p-p: transistors    4.21 mV, model    4.08 mV\n"
                    "compare    46.0 uA p-p: transistors    n/a\n")
    with pytest.raises(PlotError, match="line 2"):
        plot.read_compare(path)


def test_compare_absent(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: ngspice failed on model_core, see model_core.log\n")
    with pytest.raises(PlotError, match="no compare lines"):
        plot.read_compare(path)


def test_model_log_names(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert plot.model_log(tmp_path).name == "run.log"
    (tmp_path / "command.log").write_text("")
    assert plot.model_log(tmp_path).name == "command.log"
    with pytest.raises(PlotError, match="no command.log"):
        plot.model_log(tmp_path / "absent")


# ------------------------------------------------------------------------------
# AC wave file
# ------------------------------------------------------------------------------

def write_ac(path, rows, header="frequency v(out) v(out)"):
    path.write_text(" %s\n" % header + "".join(" %.6e %.6e %.6e\n" % row for row in rows))


def test_ac_magnitude(tmp_path):
    path = tmp_path / "ac.dat"
    write_ac(path, [(1e5 * 10 ** (k / 4), 3e3 * (k + 1), -4e3 * (k + 1)) for k in range(12)])
    frequency, magnitude = plot.read_ac(path)
    assert frequency[0] == pytest.approx(1e5)
    assert magnitude[0] == pytest.approx(5e3)
    assert magnitude[11] == pytest.approx(60e3)
    assert 20 * math.log10(magnitude[0]) == pytest.approx(73.98, abs=0.01)


def test_ac_garbled(tmp_path):
    path = tmp_path / "ac.dat"
    rows = [(1e5 * 10 ** (k / 4), 3e3, 4e3) for k in range(12)]
    write_ac(path, rows, header="frequency v(out)")
    with pytest.raises(PlotError, match="header"):
        plot.read_ac(path)
    write_ac(path, rows)
    path.write_text(path.read_text() + " 1e9 2e3\n")
    with pytest.raises(PlotError, match="2 fields"):
        plot.read_ac(path)
    write_ac(path, rows[:5])
    with pytest.raises(PlotError, match="too few"):
        plot.read_ac(path)
    with pytest.raises(PlotError, match="cannot read"):
        plot.read_ac(tmp_path / "none.dat")


# ------------------------------------------------------------------------------
# Lit wake-up window
# ------------------------------------------------------------------------------

def steps(time, edges, high=1.2):
    """0 V, then high from each rise to its fall, with 1 ns ramps."""
    value = []
    for t in time:
        level = 0.0
        for rise, fall in edges:
            level = max(level, min(1.0, max(0.0, (t - rise) / 1e-9))
                        * min(1.0, max(0.0, (fall - t) / 1e-9)))
        value.append(high * level)
    return value


def test_lit_window_takes_second_enable():
    time = [k * 2e-9 for k in range(6000)]
    en = steps(time, [(0.5e-6, 5.7e-6), (6.9e-6, 20e-6)])
    ready = steps(time, [(2.25e-6, 5.7e-6), (8.65e-6, 20e-6)])
    enable, rise, start, stop = plot.lit_window(time, en, ready)
    assert enable == pytest.approx(6.9005e-6, abs=2e-9)
    assert rise == pytest.approx(8.6505e-6, abs=2e-9)
    assert start == pytest.approx(enable - 0.2e-6)
    assert stop == pytest.approx(rise + 3e-6)


def test_lit_window_without_ready():
    time = [k * 2e-9 for k in range(6000)]
    en = steps(time, [(0.5e-6, 5.7e-6), (6.9e-6, 20e-6)])
    ready = steps(time, [(2.25e-6, 5.7e-6)])
    with pytest.raises(PlotError, match="ready does not rise"):
        plot.lit_window(time, en, ready)


def test_lit_window_too_short():
    time = [k * 2e-9 for k in range(5000)]
    en = steps(time, [(6.9e-6, 20e-6)])
    ready = steps(time, [(8.65e-6, 20e-6)])
    with pytest.raises(PlotError, match="before the 3.0 us"):
        plot.lit_window(time, en, ready)


def test_lit_window_dead_enable():
    time = [k * 2e-9 for k in range(100)]
    with pytest.raises(PlotError, match="en never rises"):
        plot.lit_window(time, [0.0] * 100, [0.0] * 100)


# ------------------------------------------------------------------------------
# Envelope and pattern mean of out
# ------------------------------------------------------------------------------

def test_envelope_of_sine():
    time = [k * 1e-10 for k in range(2001)]
    value = [0.9 + 0.05 * math.sin(2 * math.pi * 1e8 * t) for t in time]
    centres, lows, highs = plot.envelope(time, value, 0.0, 200e-9, 20e-9)
    assert len(centres) == 10 and centres[0] == pytest.approx(10e-9)
    assert all(high == pytest.approx(0.95, abs=1e-4) for high in highs)
    assert all(low == pytest.approx(0.85, abs=1e-4) for low in lows)


def test_envelope_outside_wave():
    time = [k * 1e-10 for k in range(100)]
    with pytest.raises(PlotError, match="no samples"):
        plot.envelope(time, [0.0] * 100, 1e-6, 2e-6, 20e-9)


def test_trailing_mean_of_ramp():
    time = [k * 1e-9 for k in range(1001)]
    value = [t / 1e-6 for t in time]
    ends, means = plot.trailing_mean(time, value, 0.0, 1e-6, 200e-9, 100e-9)
    assert ends[0] == pytest.approx(200e-9)
    assert len(ends) == 9
    # a ramp averages to its value half a window earlier
    for end, mean in zip(ends, means):
        assert mean == pytest.approx((end - 100e-9) / 1e-6, abs=1e-6)


def test_trailing_mean_of_square():
    time = [k * 1e-10 for k in range(20001)]
    value = [1.0 if int(t / 10e-9) % 2 else 0.0 for t in time]
    _, means = plot.trailing_mean(time, value, 0.0, 2e-6, 200e-9, 50e-9)
    assert all(mean == pytest.approx(0.5, abs=0.01) for mean in means)


def test_trailing_mean_short_wave():
    time = [k * 1e-9 for k in range(100)]
    with pytest.raises(PlotError, match="shorter"):
        plot.trailing_mean(time, [0.0] * 100, 0.0, 1e-6, 200e-9, 10e-9)


# ------------------------------------------------------------------------------
# Decision eye
# ------------------------------------------------------------------------------

def nrz(bits, latency, start=10e-9, edge=0.5e-9, swing=0.2, points=32):
    """Differential NRZ of bits delayed by latency, as time and value lists."""
    time, value = [], []
    step = PERIOD / points
    stop = start + len(bits) * PERIOD + latency + PERIOD
    t = 0.0
    while t < stop:
        k = int(math.floor((t - start - latency) / PERIOD))
        k = min(max(k, 0), len(bits) - 1)
        edge_at = start + k * PERIOD + latency
        before = bits[k - 1] if k > 0 else bits[0]
        share = min(1.0, max(0.0, (t - edge_at) / edge + 0.5))
        level = before + (bits[k] - before) * share
        time.append(t)
        value.append(swing * (level - 0.5))
        t += step
    return time, value


@pytest.mark.parametrize("latency", [0.3, 0.8])
def test_crossing_phase(latency):
    bits = prbs.prbs7(0x7F, 254)
    time, value = nrz(bits, latency * PERIOD)
    phase = plot.crossing_phase(time, value, 0.0, PERIOD, 10e-9, time[0], time[-1])
    assert phase == pytest.approx(latency, abs=0.02)


def test_crossing_phase_wraps():
    time, value = [], []
    for k in range(40):
        jitter = 0.02 if k % 2 else -0.02
        at = 10e-9 + (k + jitter) * PERIOD
        time += [at - 1e-12, at + 1e-12]
        value += [(-1) ** k, -((-1) ** k)]
    phase = plot.crossing_phase(time, value, 0.0, PERIOD, 10e-9, time[0], time[-1])
    assert min(phase, 1 - phase) < 0.005


def test_crossing_phase_flat():
    time = [k * 1e-10 for k in range(1000)]
    with pytest.raises(PlotError, match="crosses"):
        plot.crossing_phase(time, [0.1] * 1000, 0.0, PERIOD, 0.0, time[0], time[-1])


def write_eye_case(folder, latency):
    bits = prbs.prbs7(0x7F, 2 * 127)
    time, value = nrz(bits, latency * PERIOD)
    with open(folder / "eye.dat", "w") as handle:
        handle.write(" time v(out) v(xla.outp) v(xla.outn)\n")
        for t, v in zip(time, value):
            handle.write(" %.9e 0.9 %.9e %.9e\n" % (t, 1.0 + v / 2, 1.0 - v / 2))
    with open(folder / "bits.json", "w") as handle:
        json.dump({"bits": bits, "bit_period": PERIOD, "start": 10e-9}, handle)


@pytest.mark.parametrize("latency", [0.2, 0.7])
def test_decision_eye_centres_crossings(tmp_path, latency):
    write_eye_case(tmp_path, latency)
    segments = plot.decision_eye(tmp_path / "eye.dat", tmp_path / "bits.json")
    assert 120 <= len(segments) <= 127
    places = []
    for xs, ys in segments:
        for k in range(1, len(xs)):
            if (ys[k - 1] < 0) != (ys[k] < 0):
                places.append(xs[k] % 1.0)
    assert places
    assert all(abs(place - 0.5) < 0.06 for place in places)


def test_decision_eye_missing_column(tmp_path):
    write_eye_case(tmp_path, 0.2)
    text = (tmp_path / "eye.dat").read_text().replace("v(xla.outn)", "v(xla.outq)")
    (tmp_path / "eye.dat").write_text(text)
    with pytest.raises(Exception, match="lacks"):
        plot.decision_eye(tmp_path / "eye.dat", tmp_path / "bits.json")


# ------------------------------------------------------------------------------
# Whole plots with missing inputs
# ------------------------------------------------------------------------------

def test_model_plot_names_missing_corner(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_sweep.csv", folder)
    shutil.copy(CASES / "command.log", folder)
    with pytest.raises(PlotError, match=os.path.join("model", "ss_cold")):
        plot.model_sweep_plot(tmp_path, tmp_path, tmp_path / "model_sweep.png")


def test_main_reports_failed_plot(tmp_path, capsys):
    code = plot.main([str(tmp_path), "--out", str(tmp_path / "img"), "--only", "model_sweep.png"])
    assert code == 1
    error = capsys.readouterr().err
    assert "model_sweep.png not drawn" in error
    assert not (tmp_path / "img" / "model_sweep.png").exists()


def test_main_without_run(tmp_path, capsys):
    assert plot.main([str(tmp_path / "absent"), "--out", str(tmp_path / "img")]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_main_names_crashed_plot(tmp_path, capsys, monkeypatch):
    def crash(run, stim, target):
        raise ValueError("bad axis")

    monkeypatch.setattr(plot, "plots", lambda stim: [("broken.png", crash)])
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "img")]) == 1
    assert "broken.png not drawn, ValueError: bad axis" in capsys.readouterr().err
