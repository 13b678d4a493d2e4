# ------------------------------------------------------------------------------
# test_loop.py  tests of the loop-gain measurement
# ------------------------------------------------------------------------------

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def probe_runs(gain, z_in, z_out):
    """Probe readings of a driver (gain, z_out) loaded by z_in, both runs."""
    # series source of 1 V between the driver side and the load side
    vx1 = (gain / z_out - 1 / z_in) / ((gain - 1) / z_out - 1 / z_in)
    iv1 = (vx1 - 1) / z_in
    # shunt current of 1 A into the driver side
    vx2 = 1 / (1 / z_in - (gain - 1) / z_out)
    iv2 = vx2 / z_in
    return iv1, vx1, iv2, vx2


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def crossing_margin(dc_gain, first, second):
    """Phase margin of the two-pole loop by bisection on |T| = 1."""
    low, high = first, 1e3 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole(low, dc_gain, first, second)))


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


# ------------------------------------------------------------------------------
# Tian's double injection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [-20 + 3j, -300.0, 0.5 - 2j])
def test_tian_recovers_a_known_loop(gain):
    z_in = 1 / (1j * 0.3)
    z_out = 100.0
    expected = -gain * z_in / (z_in + z_out)
    assert loop.tian_loop_gain(*probe_runs(gain, z_in, z_out)) == pytest.approx(expected, rel=1e-9)


def test_tian_sign_is_positive_for_negative_feedback():
    value = loop.tian_loop_gain(*probe_runs(-50.0, 1e6, 1.0))
    assert value.real > 40
    assert value.real == pytest.approx(50 * 1e6 / (1e6 + 1), rel=1e-9)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second", [1e6, 1e7, 3e7])
def test_margin_of_two_pole_loop(second):
    frequencies = log_sweep(1e2, 1e11, 20)
    gains = [two_pole(f, 1000, 1e3, second) for f in frequencies]
    expected = crossing_margin(1000, 1e3, second)
    assert loop.phase_margin(frequencies, gains) == pytest.approx(expected, abs=1.0)


def test_closer_second_pole_reads_lower_margin():
    frequencies = log_sweep(1e2, 1e11, 20)
    wide = loop.phase_margin(frequencies, [two_pole(f, 1000, 1e3, 1e7) for f in frequencies])
    close = loop.phase_margin(frequencies, [two_pole(f, 1000, 1e3, 1e6) for f in frequencies])
    assert wide > close + 20


def crossings(first_phase, second_phase):
    """Two down-crossings of |T| = 1 at the given phases."""
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    magnitudes = [10, 1 / 3, 3, 0.1, 0.01]
    phases = [first_phase, first_phase, second_phase, second_phase, second_phase]
    return frequencies, [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


def test_least_margin_in_either_order():
    frequencies, gains = crossings(-120, -150)
    low_second = loop.phase_margin(frequencies, gains)
    frequencies, gains = crossings(-150, -120)
    low_first = loop.phase_margin(frequencies, gains)
    assert low_second == pytest.approx(30, abs=0.1)
    assert low_first == pytest.approx(30, abs=0.1)


def test_loop_below_one_has_no_margin():
    frequencies = log_sweep(1e3, 1e9, 10)
    assert loop.phase_margin(frequencies, [two_pole(f, 0.5, 1e4, 1e6) for f in frequencies]) is None


def test_loop_above_one_at_the_top_fails():
    frequencies = log_sweep(1e3, 1e6, 10)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequencies, [two_pole(f, 1e6, 1e4, 1e9) for f in frequencies])


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def write_run(path, rows):
    lines = ["frequency i(v.probe) v(in)"]
    lines += [" ".join("%.6e" % value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [(1e3 * (k + 1), 0.1, -0.2, 1.0, 0.5) for k in range(4)])
    frequencies, (current, voltage) = loop.read_wrdata(path, 2)
    assert frequencies == pytest.approx([1e3, 2e3, 3e3, 4e3])
    assert current[0] == pytest.approx(0.1 - 0.2j)
    assert voltage[0] == pytest.approx(1.0 + 0.5j)


def test_missing_run_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_wrdata(tmp_path / "absent.dat", 2)


@pytest.mark.parametrize("bad_row", ["5e3 0.1 nan? 1.0 0.5", "5e3 0.1 -0.2"])
def test_garbled_or_short_row_fails(tmp_path, bad_row):
    path = tmp_path / "run.dat"
    write_run(path, [(1e3 * (k + 1), 0.1, -0.2, 1.0, 0.5) for k in range(4)])
    path.write_text(path.read_text() + bad_row + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_wrdata(path, 2)


# ------------------------------------------------------------------------------
# Broken loop netlist
# ------------------------------------------------------------------------------

CORE = """.subckt tia_input in tia_out vagc en_bias pbias nbias vdd vss
XM1   casc in      vss vss sg13_lv_nmos w=120u l=0.13u
XMpd  in clamp_on vss vss sg13_lv_nmos w=20u l=0.3u
.ends tia_input
"""


def test_break_loop_moves_only_the_gate_of_m1():
    text = loop.break_loop(CORE)
    assert "XM1 casc loop_gate vss vss" in text
    assert "XMpd  in clamp_on" in text
    assert "vloop in loop_gate DC 0 AC 1" in text


def test_break_loop_without_m1_fails():
    with pytest.raises(loop.LoopError):
        loop.break_loop(CORE.replace("XM1 ", "XM7 "))


# ------------------------------------------------------------------------------
# Grid of the gain control
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.14, 1.20, 1.26])
def test_grid_reaches_the_top_of_vagc(vdd):
    grid = loop.vagc_grid(vdd)
    assert max(grid) == pytest.approx(vdd - 0.004)
    assert grid == sorted(set(grid))
    assert grid[0] == 0.0
    assert 1.1 in grid
    assert (1.2 in grid) == (vdd - 0.004 > 1.2)


def test_grid_clips_points_above_the_ceiling():
    grid = loop.vagc_grid(1.05)
    assert max(grid) == pytest.approx(1.046)
    assert 1.1 not in grid
    assert len(grid) == len(loop.VAGC_POINTS) - 1


def test_grid_without_supply_fails():
    with pytest.raises(loop.LoopError):
        loop.vagc_grid(0.002)


def test_deck_covers_the_grid_at_every_current(tmp_path):
    text, names = loop.deck("h", "c", "t", "l", 1.14, tmp_path)
    assert len(names) == 1 + len(loop.vagc_grid(1.14)) * len(loop.IDC_POINTS)
    assert "alter @vforce[dc] = 1.1360" in text
    assert "alter @vforce[dc] = 1.1400" not in text


FLAT_CORE = """.subckt rx_core in tia_out vagc gp pk ref en_bias precharge pbias nbias vdd vss
X0 vss in xinput_casc vss sg13_lv_nmos w=5u l=0.13u
X1 xinput_casc in vss vss sg13_lv_nmos w=5u l=0.13u
X2 in in tia_out vss sg13_lv_nmos w=5u l=0.13u
X3 in vagc tia_out vss sg13_lv_nmos w=5u l=0.13u
C0 in vss 1f
.ends
"""


def test_break_loop_on_an_extracted_core_moves_every_m1_finger():
    text = loop.break_loop(FLAT_CORE)
    assert "X0 vss loop_gate xinput_casc vss" in text
    assert "X1 xinput_casc loop_gate vss vss" in text
    assert "X2 in in tia_out" in text
    assert "X3 in vagc tia_out" in text
    assert "vloop in loop_gate DC 0 AC 1" in text
    assert loop.probe_path(FLAT_CORE) == "xdut.xcore"
    assert loop.probe_path(CORE) == "xdut.xcore.xinput"


def test_break_loop_on_an_extracted_core_without_m1_fails():
    with pytest.raises(loop.LoopError):
        loop.break_loop(FLAT_CORE.replace("xinput_casc", "xinput_other"))
