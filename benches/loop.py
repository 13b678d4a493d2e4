#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  phase margin of the input-stage loop
# ------------------------------------------------------------------------------
"""Loop gain around M1, broken at its gate, by Tian's double injection.

The rx_core netlist of the run is copied with the gate of every M1 finger
moved from `in` to a probe node. A series voltage source and a shunt current
source at that node are driven in turn, so both sides of the break keep
their real loads.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

VAGC_POINTS = [0.0, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
IDC_POINTS = [0.0, 100e-6, 300e-6, 600e-6, 1.2e-3]
# vagc settles as high as 4 mV below vdd, so the grid ends there.
VAGC_CEILING_DROP = 0.004
AC_SWEEP = "dec 20 100k 30g"

PROBE_NODE = "loop_gate"
PROBE_V = "vloop"
PROBE_I = "iloop"


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def tian_loop_gain(iv1, vx1, iv2, vx2):
    """Loop gain from the two injections, positive for negative feedback.

    Run 1 drives the series source (current iv1, probe node voltage vx1),
    run 2 the shunt source (iv2, vx2).
    """
    denominator = 2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2
    if denominator == 0:
        raise LoopError("degenerate probe data")
    inner = 1 - 1 / denominator
    if inner == 0:
        raise LoopError("degenerate probe data")
    return -1 / inner


def phase_margin(frequencies, gains):
    """Least phase margin in degrees over the unity-gain crossings.

    Returns None when the loop gain stays below one everywhere. Raises when
    it is still above one at the top of the sweep.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise LoopError("too few points")
    for a, b in zip(frequencies, frequencies[1:]):
        if not b > a:
            raise LoopError("frequencies not increasing")
    magnitudes = [abs(g) for g in gains]
    if any(not math.isfinite(m) for m in magnitudes):
        raise LoopError("non-finite loop gain")
    if magnitudes[-1] >= 1:
        raise LoopError("loop gain above one at %.3g Hz" % frequencies[-1])

    # unwrapped phase, starting near 0 for a negative-feedback loop
    phases = []
    previous = None
    for g in gains:
        p = math.degrees(cmath.phase(g))
        if previous is not None:
            while p - previous > 180:
                p -= 360
            while p - previous < -180:
                p += 360
        phases.append(p)
        previous = p

    margins = []
    for k in range(len(gains) - 1):
        m0, m1 = magnitudes[k], magnitudes[k + 1]
        if m0 >= 1 > m1:
            x0, x1 = math.log10(m0), math.log10(m1)
            t = x0 / (x0 - x1)
            phase = phases[k] + t * (phases[k + 1] - phases[k])
            margins.append(180 + phase)
    if not margins:
        return None
    return min(margins)


def read_wrdata(path, columns):
    """Frequency and complex columns from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError("missing %s" % path.name)
    frequencies = []
    data = [[] for _ in range(columns)]
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "frequency":
            continue
        if len(fields) != 1 + 2 * columns:
            raise LoopError("garbled line in %s" % path.name)
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise LoopError("garbled line in %s" % path.name)
        frequencies.append(values[0])
        for c in range(columns):
            data[c].append(complex(values[1 + 2 * c], values[2 + 2 * c]))
    if len(frequencies) < 3:
        raise LoopError("no data in %s" % path.name)
    return frequencies, data


def margin_from_runs(voltage_run, current_run):
    """Phase margin from the two wrdata files of one grid point."""
    f1, (iv1, vx1) = read_wrdata(voltage_run, 2)
    f2, (iv2, vx2) = read_wrdata(current_run, 2)
    if len(f1) != len(f2) or any(abs(a - b) > 1e-6 * a for a, b in zip(f1, f2)):
        raise LoopError("the two runs have different frequencies")
    gains = [tian_loop_gain(*values) for values in zip(iv1, vx1, iv2, vx2)]
    return phase_margin(f1, gains)


# ------------------------------------------------------------------------------
# Netlist with the loop broken
# ------------------------------------------------------------------------------

FLAT_CASCODE = "xinput_casc"


def has_tia_input(netlist):
    return any(line.split()[:2] == [".subckt", "tia_input"]
               for line in netlist.lower().splitlines())


def break_loop(netlist):
    """Copy of the rx_core netlist with M1's gate on the probe node.

    In the schematic M1 is XM1 inside tia_input. In an extracted core the
    netlist is flat and M1's fingers are the devices with their gate on in
    and a channel end on the cascode node.
    """
    lines = netlist.splitlines()
    flat = not has_tia_input(netlist)
    scope = "rx_core" if flat else "tia_input"
    out = []
    inside = False
    moved = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            continue
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == scope
        if inside and words and words[0].lower() == ".ends":
            out.append("%s in %s DC 0 AC 1" % (PROBE_V, PROBE_NODE))
            out.append("%s 0 in DC 0 AC 0" % PROBE_I)
            inside = False
        if inside and words and not flat and re.fullmatch(r"xm1(_\w+)?", words[0].lower()):
            if len(words) < 5 or words[2] != "in":
                raise LoopError("M1 does not have its gate on in")
            words[2] = PROBE_NODE
            line = " ".join(words)
            moved += 1
        if (inside and flat and len(words) >= 6 and words[2] == "in"
                and FLAT_CASCODE in (words[1].lower(), words[3].lower())
                and words[5].lower() == "sg13_lv_nmos"):
            words[2] = PROBE_NODE
            line = " ".join(words)
            moved += 1
        out.append(line)
    if moved == 0:
        raise LoopError("no M1 found in %s" % scope)
    return "\n".join(out) + "\n"


def probe_path(netlist):
    """Hierarchical prefix of the probe sources for this core netlist."""
    return "xdut.xcore.xinput" if has_tia_input(netlist) else "xdut.xcore"


def top_netlist(root):
    """rx_analog without its rx_core include, other blocks by full path."""
    text = (root / "ip" / "rx_analog.spice").read_text()
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1]
            if name == "rx_core.spice":
                continue
            line = ".include %s" % (root / "ip" / name)
        out.append(line)
    return "\n".join(out) + "\n"


def vagc_grid(vdd):
    """Gain-control voltages of the grid, up to the ceiling of vagc."""
    ceiling = round(vdd - VAGC_CEILING_DROP, 4)
    if ceiling <= 0:
        raise LoopError("supply of %.3g V leaves no range for vagc" % vdd)
    return sorted({min(vagc, ceiling) for vagc in VAGC_POINTS} | {ceiling})


def deck(header, core, top, la_input, vdd, data_dir, scope="xdut.xcore.xinput"):
    points = [("idle", None, 0.0)]
    for vagc in vagc_grid(vdd):
        for idc in IDC_POINTS:
            points.append(("p%d" % len(points), vagc, idc))

    probe_v = "v.%s.%s" % (scope, PROBE_V)
    probe_i = "i.%s.%s" % (scope, PROBE_I)
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, vagc, idc in points:
        if vagc is None:
            control.append("alter @vforce[dc] = 0")
            control.append("alter @rforce[resistance] = 1e12")
        else:
            control.append("alter @vforce[dc] = %.4f" % vagc)
            control.append("alter @rforce[resistance] = 1")
        control.append("alter @idc[dc] = %.6g" % idc)
        control.append("alter @%s[acmag] = 1" % probe_v)
        control.append("alter @%s[acmag] = 0" % probe_i)
        control.append("ac %s" % AC_SWEEP)
        control.append("wrdata %s i(%s) v(in)" % (data_dir / (name + "_v.dat"), probe_v))
        control.append("alter @%s[acmag] = 0" % probe_v)
        control.append("alter @%s[acmag] = 1" % probe_i)
        control.append("ac %s" % AC_SWEEP)
        control.append("wrdata %s i(%s) v(in)" % (data_dir / (name + "_i.dat"), probe_v))
        control.append("destroy all")
    control.append("quit")

    bench = """loop gain around M1
.include {header}
.include {core}
.include {top}
.include {la_input}

Vdd      vdd       0         {{vdd}}
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u
Ven      en_src    0         DC {{vdd}}
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0
Rpre     pre_src   precharge 1k
Vslow    slow_src  0         DC {{vdd}}
Rslow    slow_src  slow      1k

Vcath    cathode   0         2.5
Cpd      in        cathode   0.6p
Idc      cathode   in        DC 0

Vforce   force     0         DC 0
Rforce   force     xdut.vagc 1e12

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd 0 la_input

.control
{control}
.endc
.end
""".format(header=header, core=core, top=top, la_input=la_input,
           control="\n".join(control))
    return bench, [p[0] for p in points]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print("loop: environment incomplete: %s" % error, file=sys.stderr)
        return 2
    root = Path.cwd()

    try:
        core = run_dir / "loop_core.spice"
        core_text = netlist.read_text()
        core.write_text(break_loop(core_text))
        top = run_dir / "loop_top.spice"
        top.write_text(top_netlist(root))
        data_dir = run_dir / "loop_data"
        data_dir.mkdir(exist_ok=True)
        for old in data_dir.glob("*.dat"):
            old.unlink()
        text, names = deck(header, core, top, root / "benches" / "la_input.spice",
                           vdd, data_dir, probe_path(core_text))
        deck_path = run_dir / "loop.sp"
        deck_path.write_text(text)
    except (OSError, LoopError) as error:
        print("loop: %s" % error, file=sys.stderr)
        return 2

    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / "loop_ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        print("loop: ngspice failed, see loop_ngspice.log", file=sys.stderr)
        return 1

    try:
        idle = margin_from_runs(data_dir / "idle_v.dat", data_dir / "idle_i.dat")
        if idle is None:
            raise LoopError("idle loop gain never reaches one")
        grid = []
        for name in names[1:]:
            margin = margin_from_runs(data_dir / (name + "_v.dat"),
                                      data_dir / (name + "_i.dat"))
            if margin is not None:
                grid.append(margin)
        if not grid:
            raise LoopError("no crossing anywhere on the grid")
    except LoopError as error:
        print("loop: %s" % error, file=sys.stderr)
        return 1

    print("pm_idle_deg = %.2f" % idle)
    print("pm_agc_deg = %.2f" % min(grid + [idle]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
