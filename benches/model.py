#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block runs, real-number model and its comparison
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_figures as figures  # noqa: E402
import prbs  # noqa: E402
from model_figures import FigureError  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PERIOD = 1.0 / prbs.BIT_RATE
PATTERN = 127
SEED = 0x7F
EXTINCTION_DB = 11.0
FIRST_BIT = 10e-9

# core grid
CURRENT_STEP = 10e-6
CURRENT_TOP = 2.4e-3
VAGC_POINTS = 25
# vagc settles as high as 4 mV below vdd, so the grid ends there
VAGC_CEILING_DROP = 0.004

# The core's closed loop is a pole pair whose Q rises where the shunt closes,
# taken by AC on a coarser grid. Above 1.5 GHz its frequency no longer
# matters at 155 Mb/s, and the model's step stays stable below it.
POLE_VAGC_EVERY = 4
POLE_CURRENT_STEP = 0.4e-3
POLE_CEILING = 1.5e9

# later stages, differential drive of the pair
DRIVE_FIRST = -0.3
DRIVE_STEP = 0.002
DRIVE_LAST = 0.3

# gain control
# The detector runs drive gp and gn with PRBS through the core's and the later
# poles, with the holds forced where pk - ref meets the balance of the slow
# gear. The swings of gp are these multiples of twice that balance.
DETECTOR_SWINGS = [1.2, 1.6, 2.2]
DETECTOR_BITS = 32
DETECTOR_SETTLE_BITS = 8
DETECTOR_STEP = "0.2n"
# Every source of the detector runs shares the corners of the PWL drive,
# thinned to this share of its swing, so that they share their breakpoints.
DETECTOR_TOLERANCE = 1e-3
MODEL_STEP = 0.1e-9
# pk - ref forced on the holds and the threshold pair, DC sweep
HOLD_FIRST = -0.05
HOLD_STEP = 0.005
HOLD_LAST = 0.3
# gp and gn this far below dark turn the followers off
HOLD_GATE_DROP = 0.4
# in rises with the light, which moves the trip of the overload pair
OVERLOAD_IN_RISE = 0.1
OVERLOAD_DROPS = [0.0, 0.03, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12, 0.15, 0.2, 0.3, 0.5]
SERVO_SIEMENS = 1e-3
GEARS = [("fast", 0), ("slow", 1)]
# The overload trip rises when precharge ends.
TRIPS = [("precharge", 1), ("released", 0)]
KICK_AT = 20e-9

# comparison with the transistors
# Both start in power-down with the light on, wake as the sequencer drives
# them, and are compared over their last pattern, which begins after ready.
# The slow gear keeps trimming vagc there, and the model follows that trim.
COMPARE_LEVELS = [10e-6, 46e-6, 215e-6, 1000e-6]
COMPARE_PATTERNS = 4
COMPARE_ENABLE = 0.3e-6
LIGHT_LEAD = 90e-9
# The largest step of the long transients. At tt 500 ps moved the swing of
# the compared pattern by 0.5 mV at most and the mean of vagc by 0.6 mV
# against 200 ps, in 54 % of the CPU time.
TRAN_MAX_STEP = "500p"
# reltol=1e-3 in place of the project's 1e-4 moved those swings by 1.4 mV
# at most and amp_error_db by 0.025 dB at tt.
TRAN_RELTOL = "1e-3"

# model runs
CLOCK_PERIOD = 51.44e-9
SYNC_CLOCKS = 2
SWEEP_FIRST = 1e-6
SWEEP_LAST = 2e-3
SWEEP_PATTERNS = 4
SWEEP_ENABLE = 0.2e-6
STEP_LOW = 5e-6
STEP_HIGH = 1e-3
STEP_PATTERNS = (10, 16, 40)
STEP_BAND = 0.1

# sensitivity
Q_BER_1E9 = 6.0
RESPONSIVITY = 0.9
OVERLOAD_SWING = 1e-3
NOISE_SWEEP = "dec 40 10k 117meg"


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

SUPPLIES = """Vdd      vdd       0         {vdd}
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u
"""

CIRCUIT = """Vcath    cathode   0         2.5
Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd 0 la_input
"""


def top_netlist():
    """rx_analog alone, because the run's netlist supplies every leaf cell."""
    lines = []
    for line in (ROOT / "ip" / "rx_analog.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_text(title, run, body, control):
    return """{title}
.include {header}
.include {netlist}
.include {top}
.include {la_input}

{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
""".format(title=title, header=run["header"], netlist=run["netlist"], top=run["top"],
           la_input=ROOT / "benches" / "la_input.spice", body=body, control=control)


def run_deck(run, name, text):
    path = run["dir"] / (name + ".sp")
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run["dir"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run["dir"] / (name + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise ModelError("ngspice failed on %s, see %s.log" % (name, name))
    if re.search(r"transient op|timestep too small", log, re.I):
        raise ModelError("%s fell back to a transient operating point or stalled, see %s.log"
                         % (name, name))
    return log


def echoed(log, name):
    found = re.findall(r"^%s = (\S+)" % re.escape(name), log, re.M)
    if len(found) != 1:
        raise ModelError("%s printed %d times" % (name, len(found)))
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError("%s is not a number: %s" % (name, found[0]))
    if not math.isfinite(value):
        raise ModelError("%s is not finite" % name)
    return value


def vagc_grid(vdd):
    ceiling = vdd - VAGC_CEILING_DROP
    return [ceiling * k / (VAGC_POINTS - 1) for k in range(VAGC_POINTS)]


# ------------------------------------------------------------------------------
# Core: transimpedance grid, poles of the chain, dark levels
# ------------------------------------------------------------------------------

def pole_vagc(grid):
    return grid[::POLE_VAGC_EVERY]


def pole_currents():
    return [POLE_CURRENT_STEP * k for k in range(int(round(CURRENT_TOP / POLE_CURRENT_STEP)) + 1)]


def core_runs(run):
    vdd = run["vdd"]
    grid = vagc_grid(vdd)
    body = SUPPLIES + """Ven      en_src    0         DC {vdd}
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0
Rpre     pre_src   precharge 1k
Vslow    slow_src  0         DC {vdd}
Rslow    slow_src  slow      1k
Cpd      in        cathode   0.6p
Idc      cathode   in        DC 0 AC 1
Vforce   force     0         DC 0
Rforce   force     xdut.vagc 1e12
""" + CIRCUIT
    dark_nodes = [("tia_out", "xdut.tia_out"), ("in", "in"), ("gp", "xdut.gp"), ("gn", "xdut.gn"),
                  ("pkp", "xdut.pkp"), ("pkn", "xdut.pkn"), ("ref", "xdut.ref"),
                  ("out", "out"), ("vagc", "xdut.vagc")]
    control = ["op"]
    for name, node in dark_nodes:
        control.append("let dark_%s = v(%s)" % (name, node))
        control.append("echo \"dark_%s = $&dark_%s\"" % (name, name))
    control += ["ac dec 40 100k 3g",
               "wrdata core_ac.dat v(xdut.tia_out) v(out) v(xdut.xgain.gate_sig) v(xdut.gp) v(xdut.gn)",
               "destroy all",
               "alter @vslow[dc] = 0",
               "ac dec 40 100k 3g",
               "wrdata core_ac_fast.dat v(xdut.tia_out) v(out)",
               "destroy all",
               "alter @vslow[dc] = %.4f" % vdd,
               "alter @rforce[resistance] = 1"]
    for i, vagc in enumerate(pole_vagc(grid)):
        control.append("alter @vforce[dc] = %.5f" % vagc)
        for j, current in enumerate(pole_currents()):
            control.append("alter @idc[dc] = %g" % current)
            control.append("ac dec 20 1meg 10g")
            control.append("wrdata core_pole_%02d_%02d.dat v(xdut.tia_out)" % (i, j))
            control.append("destroy all")
    control.append("alter @idc[dc] = 0")
    for index, vagc in enumerate(grid):
        control.append("alter @vforce[dc] = %.5f" % vagc)
        control.append("dc idc 0 %g %g" % (CURRENT_TOP, CURRENT_STEP))
        control.append("wrdata core_grid_%02d.dat v(xdut.tia_out) v(in)" % index)
        control.append("destroy all")
    log = run_deck(run, "model_core", deck_text("model core grid", run, body, "\n".join(control)))

    dark = {name: echoed(log, "dark_" + name) for name, _ in dark_nodes}

    count = int(round(CURRENT_TOP / CURRENT_STEP)) + 1
    tia, level_in = [], []
    for index in range(len(grid)):
        scale, (tia_row, in_row) = figures.read_columns(
            run["dir"] / ("core_grid_%02d.dat" % index), ["v(xdut.tia_out)", "v(in)"])
        if len(scale) != count or abs(scale[-1] - CURRENT_TOP) > 1e-3 * CURRENT_TOP:
            raise ModelError("core grid at vagc %.3f V has %d points, not %d"
                             % (grid[index], len(scale), count))
        tia.append(tia_row)
        level_in.append(in_row)

    frequency, (tia_ac, out_ac, gate_ac, gp_ac, gn_ac) = figures.read_columns(
        run["dir"] / "core_ac.dat",
        ["~v(xdut.tia_out)", "~v(out)", "~v(xdut.xgain.gate_sig)", "~v(xdut.gp)", "~v(xdut.gn)"])
    mid = min(range(len(frequency)), key=lambda k: abs(frequency[k] - 10e6))
    later = [o / t for o, t in zip(out_ac, tia_ac)]
    core_pole = figures.corner_frequency(frequency, tia_ac, tia_ac[0], "high")
    poles = []
    for i in range(len(pole_vagc(grid))):
        row = []
        for j in range(len(pole_currents())):
            scale, (response,) = figures.read_columns(
                run["dir"] / ("core_pole_%02d_%02d.dat" % (i, j)), ["~v(xdut.tia_out)"])
            row.append(figures.second_order(scale, response, POLE_CEILING))
        poles.append(row)
    later_pole = figures.corner_frequency(frequency, later, later[mid], "high")
    coupling_corner = figures.corner_frequency(frequency, later, later[mid], "low")
    fast, (tia_fast, out_fast) = figures.read_columns(run["dir"] / "core_ac_fast.dat",
                                                      ["~v(xdut.tia_out)", "~v(out)"])
    later_fast = [o / t for o, t in zip(out_fast, tia_fast)]
    coupling_fast_corner = figures.corner_frequency(fast, later_fast, later_fast[mid], "low")
    if not coupling_fast_corner > coupling_corner:
        raise ModelError("the coupling corner is %.3g Hz in the fast gear, not above %.3g Hz in the slow gear"
                         % (coupling_fast_corner, coupling_corner))
    return {
        "grid": grid, "tia": tia, "in": level_in, "dark": dark,
        "core_pole": core_pole, "later_pole": later_pole, "coupling_corner": coupling_corner,
        "coupling_fast_corner": coupling_fast_corner,
        "poles": poles,
        "divider": abs(gate_ac[mid] / tia_ac[mid]),
        "later_gain": abs(later[mid]),
        "pair_gain": {node: abs(wave[mid] / gate_ac[mid])
                      for node, wave in (("gp", gp_ac), ("gn", gn_ac), ("out", out_ac))},
        "tz_dbohm": 20 * math.log10(abs(out_ac[mid])),
    }


# ------------------------------------------------------------------------------
# Later stages: transfer of the pair and followers, wake-up
# ------------------------------------------------------------------------------

def later_runs(run):
    vdd = run["vdd"]
    body = SUPPLIES + """Ven      en_src    0         DC {vdd}  PWL(0 0 20n 0 21n {vdd})
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0      PWL(0 {vdd} 1.02u {vdd} 1.021u 0)
Rpre     pre_src   precharge 1k
Vslow    slow      0         DC 0
Cpd      in        cathode   0.6p
Vdrive   xdut.xgain.gate_sig xdut.xgain.vrep DC 0
""" + CIRCUIT
    control = ["dc vdrive %g %g %g" % (DRIVE_FIRST, DRIVE_LAST, DRIVE_STEP),
               "wrdata later_dc.dat v(xdut.gp) v(xdut.gn) v(out)",
               "destroy all",
               "save out xdut.tia_out",
               "tran 0.2n 1u",
               "wrdata wake.dat v(out) v(xdut.tia_out)"]
    run_deck(run, "model_later", deck_text("model later stages and wake-up", run, body,
                                            "\n".join(control)))

    drive, (gp, gn, out) = figures.read_columns(run["dir"] / "later_dc.dat",
                                                ["v(xdut.gp)", "v(xdut.gn)", "v(out)"])
    count = int(round((DRIVE_LAST - DRIVE_FIRST) / DRIVE_STEP)) + 1
    if len(drive) != count:
        raise ModelError("later-stage sweep has %d points, not %d" % (len(drive), count))
    time, (wake_out, wake_tia) = figures.read_columns(run["dir"] / "wake.dat",
                                                      ["v(out)", "v(xdut.tia_out)"])
    start, final = wake_tia[0], wake_tia[-1]
    if not final - start > 0.05:
        raise ModelError("tia_out does not rise after enable (%.3f to %.3f V)" % (start, final))
    rise = figures.level_crossing(time, wake_tia, start + (1 - math.exp(-1)) * (final - start))
    return {"gp": gp, "gn": gn, "out": out, "out_power_down": wake_out[0],
            "wake_tau": rise - 21e-9}


def later_shares(core, later):
    """AC gain from the pair's gate at 10 MHz over the DC slope of each table.

    The followers and the output driver give a little less at the bit rate
    than the DC sweep, so the model scales each table's swing by this share.
    """
    shares = {}
    for node in ("gp", "gn", "out"):
        slope = abs(figures.table_slope(DRIVE_FIRST, DRIVE_STEP, later[node], 0.0))
        if not slope > 0:
            raise ModelError("%s does not move with the pair's drive" % node)
        shares[node] = core["pair_gain"][node] / slope
        if not 0.5 < shares[node] < 1.5:
            raise ModelError("%s gives %.2f of its DC slope at 10 MHz" % (node, shares[node]))
    return shares


# ------------------------------------------------------------------------------
# Gain control: detector and overload rates, drawn time constants
# ------------------------------------------------------------------------------

def device_line(netlist, cell, device):
    """A device line of a schematic cell in the run's netlist."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == device.lower():
            return words
    raise ModelError("no %s in %s" % (device, cell))


def copy_device(words, name, nodes):
    """The device with new nodes, keeping its model and sizes."""
    terminals = {"cap_cmim": 2, "rhigh": 3, "rppd": 3}
    model = next((word for word in words if word.lower() in terminals), None)
    if model is None:
        raise ModelError("%s is not a resistor or capacitor of the kit" % words[0])
    if len(nodes) != terminals[model.lower()]:
        raise ModelError("%s takes %d nodes" % (model, terminals[model.lower()]))
    rest = words[words.index(model):]
    return " ".join([name] + nodes + rest)


def overload_levels(dark):
    return [("low", dark["in"]), ("high", dark["in"] + OVERLOAD_IN_RISE)]


def gear_node(level):
    return "slow1" if level else "0"


def operating_deck(run, dark, netlist):
    """Overload rates by DC servo in each gear, stage1's level, drawn time constants."""
    middle = run["vdd"] / 2
    lines = [SUPPLIES,
             "Ven      en_bias   0         DC {vdd}",
             "Vpre     pre0      0         DC 0",
             "Vslow    slow1     0         DC {vdd}",
             "Xbias    ibias en_bias nbias pbias vdd 0 bias_gen",
             "Vgpdark  gpdark    0         DC %.5f" % dark["gp"],
             "Vgndark  gndark    0         DC %.5f" % dark["gn"],
             "Cpddark  indark    0         0.6p",
             "Xcoredark indark tiadark vagcdark gpdark gndark pkpdark pkndark refdark en_bias pre0 slow1 "
             "pbias nbias vdd 0 rx_core",
             "Xampdark pkpdark pkndark refdark indark tiadark vagcdark en_bias pre0 slow1 nbias vdd 0 agc_amp",
             "Bservodark xampdark.stage1 0 I = %g * (%.5f - v(vagcdark))" % (SERVO_SIEMENS, middle),
             "Xampfast pkpdark pkndark refdark indark tiadark vagcfast en_bias pre0 0 nbias vdd 0 agc_amp",
             "Bservofast xampfast.stage1 0 I = %g * (%.5f - v(vagcfast))" % (SERVO_SIEMENS, middle),
             "Vpk      pkover    0         DC %.5f" % dark["ref"]]

    # overload path with the peaks equal to ref, the drop set directly, at two
    # levels of in, in precharge and after it
    lines.append("Vpre1    pre1      0         DC {vdd}")
    for side, level in overload_levels(dark):
        lines.append("Vin%s in%s 0 DC %.5f" % (side, side, level))
    for trip, precharge in TRIPS:
        for side, level in overload_levels(dark):
            for j, drop in enumerate(OVERLOAD_DROPS):
                name = "%s%s%d" % (trip, side, j)
                lines.append("Vtia%s tia%s 0 DC %.5f" % (name, name, level - drop))
                lines.append("Xover%s pkover pkover pkover in%s tia%s vagc%s en_bias pre%d 0 nbias vdd 0 agc_amp"
                             % (name, side, name, name, precharge))
                lines.append("Bservo%s xover%s.stage1 0 I = %g * (%.5f - v(vagc%s))"
                             % (name, name, SERVO_SIEMENS, middle, name))

    # the highest vagc, with the overload path free
    lines.append("Vtiaceil tiaceil 0 DC %.5f" % (dark["in"] - OVERLOAD_DROPS[-1]))
    lines.append("Xceil pkover pkover pkover inlow tiaceil vagcceil en_bias pre0 0 nbias vdd 0 agc_amp")

    # copies of drawn devices whose time constants the model takes
    # The extracted core names no device, so agc_peak's come from its schematic.
    peak = (ROOT / "ip" / "agc_peak.spice").read_text()
    copies = [("cint", netlist, "agc_amp", "XCint"), ("rzero", netlist, "agc_amp", "XRzero"),
              ("rzero2", netlist, "agc_amp", "XRzero2"),
              ("rlp", netlist, "agc_amp", "XRlp"), ("clp", netlist, "agc_amp", "XClp"),
              ("rlpf", netlist, "agc_amp", "XRlpf"),
              ("csig", netlist, "gain_stage", "XCsig"), ("rpsig", netlist, "gain_stage", "XRpsig"),
              ("ccm", peak, "agc_peak", "XCcm"), ("rcmp", peak, "agc_peak", "XRcmp"),
              ("rcmn", peak, "agc_peak", "XRcmn")]
    for name, text, cell, device in copies:
        words = device_line(text, cell, device)
        if name.startswith("c"):
            lines.append("V%s n%s 0 DC 0 AC 1" % (name, name))
            lines.append(copy_device(words, "X" + name, ["n" + name, "0"]))
        else:
            lines.append("V%s n%s 0 DC 1 AC 0" % (name, name))
            lines.append(copy_device(words, "X" + name, ["n" + name, "0", "0"]))

    control = ["op"]
    probes = [("vagc_ceiling", "v(vagcceil)"), ("stage1", "v(xampdark.stage1)"),
              ("vagc_dark", "v(vagcdark)"), ("stage1_fast", "v(xampfast.stage1)"),
              ("vagc_fast", "v(vagcfast)")]
    probes += [("vagc_%s%s%d" % (trip, side, j), "v(vagc%s%s%d)" % (trip, side, j))
               for trip, _ in TRIPS for side, _ in overload_levels(dark)
               for j in range(len(OVERLOAD_DROPS))]
    probes += [("i_%s" % name, "abs(i(v%s))" % name) for name in ("rzero", "rzero2", "rlp", "rlpf", "rpsig", "rcmp", "rcmn")]
    for name, expression in probes:
        control.append("let %s = %s" % (name, expression))
        control.append("echo \"%s = $&%s\"" % (name, name))
    control.append("ac lin 1 1meg 1meg")
    for name in ("cint", "clp", "csig", "ccm"):
        control.append("let i_%s = mag(i(v%s))" % (name, name))
        control.append("echo \"i_%s = $&i_%s\"" % (name, name))
    return run_deck(run, "model_agc_op", deck_text("model gain-control operating point", run,
                                                  "\n".join(lines) + "\n", "\n".join(control)))


def hold_levels():
    return [HOLD_FIRST + k * HOLD_STEP for k in range(int(round((HOLD_LAST - HOLD_FIRST) / HOLD_STEP)) + 1)]


def hold_deck(run, dark, stage1):
    """Threshold pair and hold sinks against a forced pk - ref, in each gear,
    and the holds' preset level in precharge. stage1 is pinned at the level
    the servo found in each gear.

    Both peaks sit pk - ref above ref. gp and gn are held low, so that the
    followers are off and each hold's current is its sinks alone. The preset
    is taken with gp and gn at their dark levels and the holds free.
    """
    lines = [SUPPLIES,
             "Ven      en_bias   0         DC {vdd}",
             "Vpre0    pre0      0         DC 0",
             "Vpre1    pre1      0         DC {vdd}",
             "Vslow    slow1     0         DC {vdd}",
             "Xbias    ibias en_bias nbias pbias vdd 0 bias_gen",
             "Vref     hold_ref  0         DC %.5f" % dark["ref"],
             "Vdiff    hold_pk   hold_ref  DC 0",
             "Vgate    gate_low  0         DC %.5f" % (dark["gp"] - HOLD_GATE_DROP),
             "Vindark  in_dark   0         DC %.5f" % dark["in"],
             "Vvagc    vagc0     0         DC 0",
             "Vcap     hold_cap  0         DC %.5f AC 1" % dark["ref"],
             "Vgpdark  gp_dark   0         DC %.5f" % dark["gp"],
             "Vgndark  gn_dark   0         DC %.5f" % dark["gn"],
             "Cpdpre   inpre     0         0.6p",
             "Xholdpre inpre tiapre vagc0 gp_dark gn_dark pkppre pknpre refpre en_bias pre1 0 "
             "pbias nbias vdd 0 rx_core"]
    cases = [(gear, "pre0", gear_node(slow), "hold_pk", "hold_ref") for gear, slow in GEARS]
    cases += [("cap", "pre0", "slow1", "hold_cap", "hold_ref")]
    for gear, slow in GEARS:
        lines.append("Xamp%s hold_pk hold_pk hold_ref in_dark in_dark vagc%s en_bias pre0 %s nbias vdd 0 agc_amp"
                     % (gear, gear, gear_node(slow)))
        lines.append("Vpin%s xamp%s.stage1 0 DC %.5f" % (gear, gear, stage1[gear]))
    for name, precharge, slow, peak, reference in cases:
        lines.append("Cpd%s in%s 0 0.6p" % (name, name))
        lines.append("Xhold%s in%s tia%s vagc0 gate_low gate_low pkp%s pkn%s ref%s en_bias %s %s "
                     "pbias nbias vdd 0 rx_core" % (name, name, name, name, name, name, precharge, slow))
        lines.append("Vmp%s %s pkp%s DC 0" % (name, peak, name))
        lines.append("Vmn%s %s pkn%s DC 0" % (name, peak if name != "cap" else "hold_ref", name))
        lines.append("Vmr%s %s ref%s DC 0" % (name, reference, name))

    names = ["i(vpin%s)" % gear for gear, _ in GEARS]
    names += ["i(v%s%s)" % (meter, name) for name in ("fast", "slow") for meter in ("mp", "mn", "mr")]
    names += ["v(%spre)" % node for node in ("pkp", "pkn", "ref")]
    control = ["dc vdiff %g %g %g" % (HOLD_FIRST, HOLD_LAST, HOLD_STEP),
               "wrdata hold_dc.dat %s" % " ".join(names),
               "destroy all",
               "ac lin 1 1meg 1meg",
               "let i_cap = mag(i(vcap))",
               "echo \"i_cap = $&i_cap\""]
    log = run_deck(run, "model_hold", deck_text("model threshold pair and hold sinks", run,
                                               "\n".join(lines) + "\n", "\n".join(control)))
    levels, columns = figures.read_columns(run["dir"] / "hold_dc.dat", names)
    expected = hold_levels()
    if len(levels) != len(expected) or abs(levels[-1] - expected[-1]) > 1e-6:
        raise ModelError("hold sweep has %d points, not %d" % (len(levels), len(expected)))
    return expected, dict(zip(names, columns)), echoed(log, "i_cap") / (2 * math.pi * 1e6)


def kick_deck(run, dark):
    """pk - ref across the end of precharge, gp and gn at their dark levels."""
    lines = [SUPPLIES,
             "Ven      en_bias   0         DC {vdd}",
             "Vpre     pre_src   0         PWL(0 {vdd} %.4e {vdd} %.4e 0)" % (KICK_AT, KICK_AT + 1e-9),
             "Rpre     pre_src   precharge 1k",
             "Xbias    ibias en_bias nbias pbias vdd 0 bias_gen",
             "Vvagc    vagc0     0         DC 0",
             "Vgpdark  gp_dark   0         DC %.5f" % dark["gp"],
             "Vgndark  gn_dark   0         DC %.5f" % dark["gn"],
             "Cpd      in        0         0.6p",
             "Xcore    in tia vagc0 gp_dark gn_dark pkp pkn ref en_bias precharge 0 pbias nbias vdd 0 rx_core"]
    control = ["save pkp pkn ref",
               "tran 0.05n %.4e" % (2 * KICK_AT),
               "wrdata kick.dat v(pkp) v(pkn) v(ref)"]
    run_deck(run, "model_kick", deck_text("model release kick", run, "\n".join(lines) + "\n",
                                          "\n".join(control)))
    time, (pkp, pkn, ref) = figures.read_columns(run["dir"] / "kick.dat", ["v(pkp)", "v(pkn)", "v(ref)"])
    difference = [(p + n) / 2 - r for p, n, r in zip(pkp, pkn, ref)]
    before = figures.window_mean(time, difference, KICK_AT - 5e-9, KICK_AT - 1e-9)
    after = figures.window_mean(time, difference, KICK_AT + 4e-9, KICK_AT + 8e-9)
    return after - before


def detector_waves(core, later, swing, bits, stop):
    """gp and gn for a swing of gp, from PRBS at the pair's drive through the
    core's and the later poles, as PWL points and at the model's step."""
    points = prbs.waveform(bits, -0.5, 0.5, FIRST_BIT)
    unit = figures.low_pass(figures.sampled(points, MODEL_STEP, stop), MODEL_STEP,
                            [1 / (2 * math.pi * core["core_pole"]), 1 / (2 * math.pi * core["later_pole"])])
    corners = figures.thinned([(0.0, unit[0])] + [((n + 1) * MODEL_STEP, u) for n, u in enumerate(unit)],
                              DETECTOR_TOLERANCE)
    drive = figures.drive_for_swing(DRIVE_FIRST, DRIVE_STEP, later["gp"], swing / later_shares(core, later)["gp"])
    waves = []
    shares = later_shares(core, later)
    for node in ("gp", "gn"):
        rest = figures.table_value(DRIVE_FIRST, DRIVE_STEP, later[node], 0.0)
        pwl = [(t, rest + shares[node] * (figures.table_value(DRIVE_FIRST, DRIVE_STEP, later[node], drive * u)
                                          - rest)) for t, u in corners]
        waves.append((pwl, figures.sampled(pwl, MODEL_STEP, stop)))
    return waves


def detector_deck(run, waves, holds, stop):
    """Detector runs on gp and gn in the slow gear, the holds forced at their levels."""
    lines = [SUPPLIES,
             "Ven      en_bias   0         DC {vdd}",
             "Vpre     pre0      0         DC 0",
             "Vslow    slow1     0         DC {vdd}",
             "Xbias    ibias en_bias nbias pbias vdd 0 bias_gen",
             "Vvagc    vagc0     0         DC 0"]
    for k, (pair, (peak, reference)) in enumerate(zip(waves, holds)):
        for node, (pwl, _) in zip(("gp", "gn"), pair):
            lines.append("V%s%d %s%d 0 PWL(" % (node, k, node, k))
            lines.extend("+ %.5e %.6f" % point for point in pwl)
            lines.append("+ )")
        lines.append("Vmp%d pkp%d 0 DC %.5f" % (k, k, peak))
        lines.append("Vmn%d pkn%d 0 DC %.5f" % (k, k, peak))
        lines.append("Vmr%d ref%d 0 DC %.5f" % (k, k, reference))
        lines.append("Cpd%d in%d 0 0.6p" % (k, k))
        lines.append("Xcore%d in%d tia%d vagc0 gp%d gn%d pkp%d pkn%d ref%d en_bias pre0 slow1 "
                     "pbias nbias vdd 0 rx_core" % ((k,) * 8))
    names = ["i(vm%s%d)" % (node, k) for k in range(len(waves)) for node in ("p", "n")]
    control = ["save %s" % " ".join("vm%s%d#branch" % (node, k) for k in range(len(waves)) for node in ("p", "n")),
               "tran %s %.4e" % (DETECTOR_STEP, stop + 2e-9),
               "wrdata detector.dat %s" % " ".join(names)]
    run_deck(run, "model_detector", deck_text("model detector", run, "\n".join(lines) + "\n",
                                              "\n".join(control)))
    return figures.read_columns(run["dir"] / "detector.dat", names)


def gain_control(run, core, later):
    dark = core["dark"]
    netlist = Path(run["netlist"]).read_text()
    log = operating_deck(run, dark, netlist)

    # drawn devices
    cint = echoed(log, "i_cint") / (2 * math.pi * 1e6)
    clp = echoed(log, "i_clp") / (2 * math.pi * 1e6)
    csig = echoed(log, "i_csig") / (2 * math.pi * 1e6)
    ccm = echoed(log, "i_ccm") / (2 * math.pi * 1e6)
    rzero = 1.0 / echoed(log, "i_rzero")
    rzero2 = 1.0 / echoed(log, "i_rzero2")
    rlp = 1.0 / echoed(log, "i_rlp")
    rlpf = 1.0 / echoed(log, "i_rlpf")
    rpsig = 1.0 / echoed(log, "i_rpsig")
    rcm = 1.0 / (echoed(log, "i_rcmp") + echoed(log, "i_rcmn"))
    for value, name in ((cint, "Cint"), (clp, "Clp"), (csig, "Csig"), (ccm, "Ccm")):
        if not 0.1e-12 < value < 100e-12:
            raise ModelError("%s reads %.3g F" % (name, value))
    ceiling = echoed(log, "vagc_ceiling")
    # stage1 is taken by a servo in each gear, so that each gear's pair is
    # pinned at its own level.
    stage1 = {"slow": echoed(log, "stage1"), "fast": echoed(log, "stage1_fast")}
    middle = run["vdd"] / 2
    for name in ("vagc_dark", "vagc_fast"):
        if abs(echoed(log, name) - middle) > 0.05:
            raise ModelError("the servo does not hold vagc near %.2f V" % middle)

    # overload rates
    # A servo's current is what stage1 would take, and the integrator runs at
    # that current over Cint.
    overload = {}
    for trip, _ in TRIPS:
        for side, _ in overload_levels(dark):
            rates = [SERVO_SIEMENS * (echoed(log, "vagc_%s%s%d" % (trip, side, j)) - middle) / cint * 1e-6
                     for j in range(len(OVERLOAD_DROPS))]
            if not rates[-1] > rates[0]:
                raise ModelError("the overload path does not lift vagc at %.0f mV %s"
                                 % (1e3 * OVERLOAD_DROPS[-1], "in precharge" if trip == "precharge" else "after it"))
            overload[trip, side] = [r - rates[0] for r in rates]

    # threshold pair and hold sinks
    levels, hold, capacitance = hold_deck(run, dark, stage1)
    if not 0.5e-12 < capacitance < 10e-12:
        raise ModelError("the hold capacitance reads %.3g F" % capacitance)
    detector, balance = {}, {}
    for gear, _ in GEARS:
        rates = [-current / cint * 1e-6 for current in hold["i(vpin%s)" % gear]]
        if not rates[0] < 0 < rates[-1]:
            raise ModelError("the threshold pair does not pull vagc down at %.0f mV and up at %.0f mV "
                             "in the %s gear" % (1e3 * levels[0], 1e3 * levels[-1], gear))
        detector[gear] = rates
        balance[gear] = figures.zero_crossing(levels, rates)
    bleed_current = hold["i(vmpslow)"][0]
    if not bleed_current > 0:
        raise ModelError("pkp takes no bleed current in the slow gear")
    acquire = hold["i(vmpfast)"][0] - bleed_current
    if acquire < -0.2 * bleed_current:
        raise ModelError("pkp takes %.3g A less in the fast gear than its bleed" % -acquire)
    trip, fast_sink = figures.fast_release(levels, hold["i(vmpfast)"])

    # preset in precharge
    # The three holds are tied together, so they must agree, and the preset
    # lies where ref settles, less a small drop.
    preset = [hold["v(%spre)" % node][0] for node in ("pkp", "pkn", "ref")]
    if max(preset) - min(preset) > 1e-3:
        raise ModelError("the holds differ by %.1f mV in precharge" % (1e3 * (max(preset) - min(preset))))
    preset_drop = dark["ref"] - preset[2]
    if not -0.01 < preset_drop < 0.2:
        raise ModelError("the preset lies %.1f mV below the dark ref" % (1e3 * preset_drop))

    # release kick
    kick = kick_deck(run, dark)
    if not -0.05 < kick < 0.2:
        raise ModelError("the peaks step %.1f mV at the end of precharge" % (1e3 * kick))

    # detector runs, slow gear
    # Each run holds the peaks at the balance above ref, and ref where it
    # follows the common mode of its gp and gn. The swing at which the
    # peaks' followers just make up for their bleed is the regulated one.
    offset = 0.5 * (dark["pkp"] + dark["pkn"]) - dark["ref"]
    dark_common = 0.5 * (dark["gp"] + dark["gn"])
    bits = prbs.prbs7(SEED, DETECTOR_SETTLE_BITS + DETECTOR_BITS)
    start = FIRST_BIT + DETECTOR_SETTLE_BITS * PERIOD
    stop = start + DETECTOR_BITS * PERIOD
    first = int(round(start / MODEL_STEP))
    swings = [2 * balance["slow"] * share for share in DETECTOR_SWINGS]
    waves, holds = [], []
    for swing in swings:
        pair = detector_waves(core, later, swing, bits, stop)
        common = [0.5 * (p + n) for p, n in zip(pair[0][1][first:], pair[1][1][first:])]
        reference = dark["ref"] + sum(common) / len(common) - dark_common
        waves.append(pair)
        holds.append((reference + balance["slow"], reference))
    time, columns = detector_deck(run, waves, holds, stop)
    currents = [figures.window_mean(time, [p + n for p, n in zip(columns[2 * k], columns[2 * k + 1])],
                                    start, stop) for k in range(len(swings))]
    swing = figures.zero_crossing(swings, currents)

    # follower law
    # The model's followers see the same gp and gn at that swing, held where
    # the transistors' are, less each follower's drop in the dark.
    bleed = bleed_current / capacitance
    pair = detector_waves(core, later, swing, bits, stop)
    common = [0.5 * (p + n) for p, n in zip(pair[0][1][first:], pair[1][1][first:])]
    peak = dark["ref"] + sum(common) / len(common) - dark_common + balance["slow"]
    slope = figures.fit_follower_slope(
        [pair[0][1][first:], pair[1][1][first:]],
        [peak + dark["gp"] - dark["pkp"], peak + dark["gn"] - dark["pkn"]], bleed)

    return {
        "detector_levels": [level - offset for level in levels], "detector_rates": detector,
        "overload_drops": OVERLOAD_DROPS, "overload_rates": overload,
        "overload_in": [level for _, level in overload_levels(dark)],
        "balance": balance, "balance_swing": swing, "bleed": bleed, "follower_slope": slope,
        "follower_offset": offset, "ceiling": ceiling, "hold_cap": capacitance,
        "acquire_droop": acquire / capacitance, "preset_drop": preset_drop, "kick": kick,
        "fast_trip": trip - offset, "fast_droop": fast_sink / capacitance,
        "zero_tau": (rzero + rzero2) * cint, "zero_fast_tau": rzero * cint, "overload_tau": rlp * clp,
        "overload_precharge_tau": rlp * rlpf / (rlp + rlpf) * clp, "precharge_tau": rpsig * csig,
        "common_tau": rcm * ccm, "cint": cint,
    }


# ------------------------------------------------------------------------------
# Noise and sensitivity
# ------------------------------------------------------------------------------

def noise_run(run):
    body = SUPPLIES + """Ven      en_src    0         DC {vdd}
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0
Rpre     pre_src   precharge 1k
Vslow    slow      0         DC {vdd}
Cpd      in        cathode   0.6p
Iph      cathode   in        DC 0 AC 1
""" + CIRCUIT
    control = ["op",
               "noise v(out) Iph %s" % NOISE_SWEEP,
               "setplot noise2",
               "let out_rms = onoise_total",
               "echo \"out_rms = $&out_rms\"",
               "ac lin 1 1e6 1e6",
               "let tz_1m = mag(v(out))",
               "echo \"tz_1m = $&tz_1m\""]
    log = run_deck(run, "model_noise", deck_text("model noise", run, body, "\n".join(control)))
    out_rms = echoed(log, "out_rms")
    tz = echoed(log, "tz_1m")
    if not out_rms > 0 or not tz > 0:
        raise ModelError("noise run gave %.3g V rms over %.3g ohm" % (out_rms, tz))
    return out_rms / tz


# ------------------------------------------------------------------------------
# Transistor transients
# ------------------------------------------------------------------------------

def light_points(level, patterns, start=FIRST_BIT):
    bits = prbs.prbs7(SEED, PATTERN * patterns)
    low, high = prbs.levels(level, EXTINCTION_DB)
    return bits, prbs.waveform(bits, low, high, start)


def comparison(level, counts):
    """Light, wake events and last-pattern window of a comparison run."""
    start = COMPARE_ENABLE - LIGHT_LEAD
    bits, points = light_points(level, COMPARE_PATTERNS, start)
    stop = start + len(bits) * PERIOD
    wake, ready = wake_events(COMPARE_ENABLE, counts)
    if ready > stop - PATTERN * PERIOD:
        raise ModelError("the comparison window begins before ready")
    return points, [(0.0, 0, 1, 0)] + wake, stop - PATTERN * PERIOD, stop


def wake_sources(run, events):
    """PWL sources for en_bias, precharge and slow from the model's wake events."""
    vdd = run["vdd"]
    lines = []
    for name, index in (("en", 1), ("pre", 2), ("slow", 3)):
        level = vdd * events[0][index]
        points = [(0.0, level)]
        for event in events[1:]:
            target = vdd * event[index]
            if target != level:
                points += [(event[0], level), (event[0] + 1e-9, target)]
                level = target
        lines.append("V%-7s %s_src    0         PWL(%s)"
                     % (name, name, " ".join("%.4e %.4f" % point for point in points)))
    return "\n".join(lines) + "\n"


def transistor_run(run, level, counts):
    """Whole circuit from power-down, swing of out and mean of vagc over the last pattern."""
    name = "tran_%gu" % (level * 1e6)
    points, events, first, stop = comparison(level, counts)
    stimulus = prbs.spice_text("light_model", points, "benches/model.py, %g A p-p" % level)
    body = SUPPLIES + wake_sources(run, events) + """Ren      en_src    en_bias   1k
Rpre     pre_src   precharge 1k
Rslow    slow_src  slow      1k
Xpd      in cathode light_model
""" + CIRCUIT + "\n" + stimulus
    control = ["save out xdut.vagc",
               "option reltol=%s" % TRAN_RELTOL,
               "tran 100p %.5e 0 %s" % (stop + 2e-9, TRAN_MAX_STEP),
               "wrdata %s.dat v(out) v(xdut.vagc)" % name]
    run_deck(run, name, deck_text("model comparison at %g A p-p" % level, run, body,
                                  "\n".join(control)))
    time, (out, vagc) = figures.read_columns(run["dir"] / (name + ".dat"), ["v(out)", "v(xdut.vagc)"])
    return figures.pattern_swing(time, out, first, stop), figures.window_mean(time, vagc, first, stop)


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def parameter_file(run, core, later, control, command):
    vdd = run["vdd"]
    shares = later_shares(core, later)
    grid = core["grid"]
    count = len(core["tia"][0])
    values = [
        ("VDD", "%.4f" % vdd, "supply of the corner"),
        ("CORE_VAGC_COUNT", "%d" % len(grid), "core grid, DC sweeps at forced vagc"),
        ("CORE_VAGC_STEP", "%.6f" % (grid[1] - grid[0]), ""),
        ("CORE_CURRENT_COUNT", "%d" % count, ""),
        ("CORE_CURRENT_STEP", "%.4e" % CURRENT_STEP, ""),
        ("POLE_VAGC_COUNT", "%d" % len(core["poles"]), "core pole pair, AC at points of the grid"),
        ("POLE_VAGC_STEP", "%.6f" % (grid[POLE_VAGC_EVERY] - grid[0]), ""),
        ("POLE_CURRENT_COUNT", "%d" % len(core["poles"][0]), ""),
        ("POLE_CURRENT_STEP", "%.4e" % POLE_CURRENT_STEP, ""),
        ("COUPLING_TAU_NS", "%.3f" % (1e9 / (2 * math.pi * core["coupling_corner"])),
         "coupling high-pass, AC from tia_out to out"),
        ("COUPLING_FAST_TAU_NS", "%.3f" % (1e9 / (2 * math.pi * core["coupling_fast_corner"])),
         "the same in the fast gear"),
        ("COUPLING_DIVIDER", "%.5f" % core["divider"], "AC from tia_out to the pair gate at 10 MHz"),
        ("LATER_TAU_NS", "%.5f" % (1e9 / (2 * math.pi * core["later_pole"])),
         "later poles, AC from tia_out to out"),
        ("PRECHARGE_TAU_NS", "%.3f" % (1e9 * control["precharge_tau"]),
         "precharge short, Rpsig and Csig of gain_stage"),
        ("LATER_COUNT", "%d" % len(later["gp"]), "later stages, DC sweep of the pair drive"),
        ("LATER_DRIVE_FIRST", "%.4f" % DRIVE_FIRST, ""),
        ("LATER_DRIVE_STEP", "%.4f" % DRIVE_STEP, ""),
        ("LATER_GP_SHARE", "%.5f" % shares["gp"], "AC at 10 MHz over the DC slope, gp, gn and out"),
        ("LATER_GN_SHARE", "%.5f" % shares["gn"], ""),
        ("LATER_OUT_SHARE", "%.5f" % shares["out"], ""),
        ("LATER_GP_DARK", "%.6f" % core["dark"]["gp"], "dark operating point"),
        ("OUT_POWER_DOWN", "%.6f" % later["out_power_down"], "wake-up run, en_bias low"),
        ("WAKE_TAU_NS", "%.3f" % (1e9 * later["wake_tau"]), "wake-up run, rise of tia_out"),
        ("COMMON_TAU_NS", "%.3f" % (1e9 * control["common_tau"]), "agc_peak Rcmp, Rcmn and Ccm as drawn"),
        ("BLEED_V_PER_US", "%.5f" % (1e-6 * control["bleed"]),
         "hold runs, sink of pkp in the slow gear over its capacitance"),
        ("FOLLOWER_SLOPE", "%.5f" % control["follower_slope"],
         "detector runs, pk - ref at the balance of the slow gear"),
        ("ACQUIRE_DROOP_V_PER_US", "%.4f" % (1e-6 * control["acquire_droop"]),
         "hold runs, sink added while acquiring"),
        ("PRESET_DROP", "%.5f" % control["preset_drop"], "hold runs, preset below the dark ref"),
        ("PEAK_KICK", "%.5f" % control["kick"], "release run, step of pk - ref at the end of precharge"),
        ("FAST_TRIP", "%.4f" % control["fast_trip"], "hold runs, fast release at half its sink"),
        ("FAST_DROOP_V_PER_US", "%.4f" % (1e-6 * control["fast_droop"]), ""),
        ("OVERLOAD_TAU_NS", "%.3f" % (1e9 * control["overload_tau"]), "Rlp and Clp of agc_amp"),
        ("OVERLOAD_PRECHARGE_TAU_NS", "%.3f" % (1e9 * control["overload_precharge_tau"]),
         "Rlp beside Rlpf, and Clp, of agc_amp, in precharge; the switch is left out"),
        ("ZERO_TAU_NS", "%.3f" % (1e9 * control["zero_tau"]), "Rzero and Cint of agc_amp"),
        ("ZERO_FAST_TAU_NS", "%.3f" % (1e9 * control["zero_fast_tau"]),
         "the half of Rzero left in the fast gear, and Cint; the switch is left out"),
        ("VAGC_CEILING", "%.5f" % control["ceiling"], "agc_amp with the overload path free"),
        ("DETECTOR_COUNT", "%d" % len(control["detector_levels"]),
         "threshold pair against pk - ref, stage1 pinned, fast and slow gear"),
        ("DETECTOR_FIRST", "%.6f" % control["detector_levels"][0], ""),
        ("DETECTOR_STEP", "%.6f" % HOLD_STEP, ""),
        ("OVERLOAD_COUNT", "%d" % len(control["overload_drops"]),
         "overload path, servo on stage1, in precharge and after it"),
        ("OVERLOAD_IN_LOW", "%.5f" % control["overload_in"][0], "in of the two overload tables"),
        ("OVERLOAD_IN_HIGH", "%.5f" % control["overload_in"][1], ""),
    ]
    lines = ["// " + "-" * 77,
             "// %s  model parameters at %s" % (run["param_name"], run["corner"]),
             "// " + "-" * 77,
             "",
             "// Generated by benches/model.py, do not edit.",
             "// %s" % command,
             ""]
    width = max(len(name) for name, _, _ in values)
    for name, value, source in values:
        kind = "int " if name.endswith("_COUNT") else "real"
        text = "localparam %s %s = %s;" % (kind, name.ljust(width), value)
        lines.append(text + ("  // " + source if source else ""))
    detectors = len(control["detector_levels"])
    drops = len(control["overload_drops"])
    lines += ["",
              "real core_tia        [0:%d];" % (len(grid) * count - 1),
              "real core_in         [0:%d];" % (len(grid) * count - 1),
              "real pole_frequency  [0:%d];" % (len(core["poles"]) * len(core["poles"][0]) - 1),
              "real pole_quality    [0:%d];" % (len(core["poles"]) * len(core["poles"][0]) - 1),
              "real later_gp        [0:%d];" % (len(later["gp"]) - 1),
              "real later_gn        [0:%d];" % (len(later["gp"]) - 1),
              "real later_out       [0:%d];" % (len(later["gp"]) - 1),
              "real detector_level  [0:%d];" % (detectors - 1),
              "real detector_slope  [0:1][0:%d];" % (detectors - 1),
              "real overload_drop   [0:%d];" % (drops - 1),
              "real overload_slope  [0:1][0:1][0:%d];" % (drops - 1),
              "",
              "initial begin"]
    for i in range(len(grid)):
        for j in range(count):
            k = i * count + j
            lines.append("  core_tia[%d] = %.6f; core_in[%d] = %.6f;"
                         % (k, core["tia"][i][j], k, core["in"][i][j]))
    columns = len(core["poles"][0])
    for i, row in enumerate(core["poles"]):
        for j, (frequency, quality) in enumerate(row):
            lines.append("  pole_frequency[%d] = %.5e; pole_quality[%d] = %.4f;"
                         % (i * columns + j, frequency, i * columns + j, quality))
    for k, (gp, gn, out) in enumerate(zip(later["gp"], later["gn"], later["out"])):
        lines.append("  later_gp[%d] = %.6f; later_gn[%d] = %.6f; later_out[%d] = %.6f;"
                     % (k, gp, k, gn, k, out))
    for k, level in enumerate(control["detector_levels"]):
        lines.append("  detector_level[%d] = %.6f; detector_slope[0][%d] = %.6f; detector_slope[1][%d] = %.6f;"
                     % (k, level, k, control["detector_rates"]["fast"][k],
                        k, control["detector_rates"]["slow"][k]))
    for k, drop in enumerate(control["overload_drops"]):
        rates = ["overload_slope[%d][%d][%d] = %.6f;" % (g, i, k, control["overload_rates"][trip, side][k])
                 for g, (trip, _) in enumerate(TRIPS) for i, side in enumerate(("low", "high"))]
        lines.append("  overload_drop[%d] = %.4f; %s" % (k, drop, " ".join(rates)))
    lines.append("end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def sequence_counts(text):
    """Counts of the sequencer's release, gear shift and ready."""
    counts = {}
    for key, name in (("release", "RELEASE_COUNT"), ("gear", "GEAR_COUNT"), ("ready", "READY_COUNT")):
        found = re.findall(r"\b%s\s*=\s*(\d+)\s*;" % name, text)
        if len(found) != 1:
            raise ModelError("rx_sequencer.sv sets %s %d times" % (name, len(found)))
        counts[key] = int(found[0])
    if not 0 < counts["release"] < counts["gear"] <= counts["ready"]:
        raise ModelError("the sequencer's counts %(release)d, %(gear)d and %(ready)d are out of order"
                         % counts)
    return counts


def compile_model(run, params):
    vvp = run["dir"] / "model.vvp"
    command = ["iverilog", "-g2012", "-grelative-include", "-DRX_MODEL_PARAMS=\"%s\"" % params,
               "-o", str(vvp), str(ROOT / "model" / "rx_model.sv"),
               str(ROOT / "benches" / "model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    (run["dir"] / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError("iverilog failed, see model_compile.log")
    return vvp


def run_model(run, vvp, name, points, events, windows, end):
    folder = run["dir"]
    (folder / (name + "_light.txt")).write_text(
        "".join("%.4f %.6e\n" % (1e9 * t, i) for t, i in points))
    (folder / (name + "_events.txt")).write_text(
        "".join("%.4f %d %d %d\n" % (1e9 * t, b, p, g) for t, b, p, g in events))
    (folder / (name + "_windows.txt")).write_text(
        "".join("%d %.4f %.4f %d\n" % (tag, 1e9 * a, 1e9 * b, every)
                for tag, a, b, every in windows))
    samples = folder / (name + "_samples.txt")
    command = ["vvp", "-n", str(vvp),
               "+stimulus=%s" % (folder / (name + "_light.txt")),
               "+events=%s" % (folder / (name + "_events.txt")),
               "+windows=%s" % (folder / (name + "_windows.txt")),
               "+samples=%s" % samples, "+end=%.4f" % (1e9 * end)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model_tb:" in result.stdout or "$finish" not in result.stdout + result.stderr:
        raise ModelError("the model run %s failed, see %s.log" % (name, name))
    traces = figures.read_samples(samples)
    if sorted(traces) != sorted({w[0] for w in windows}):
        raise ModelError("the model run %s recorded %d of %d windows"
                         % (name, len(traces), len({w[0] for w in windows})))
    return traces


def wake_events(enable, counts):
    """Events (time, en_bias, precharge, slow) of a wake-up, and the time of ready."""
    bias = enable + SYNC_CLOCKS * CLOCK_PERIOD
    return [(bias, 1, 1, 0), (bias + counts["release"] * CLOCK_PERIOD, 1, 0, 0),
            (bias + counts["gear"] * CLOCK_PERIOD, 1, 0, 1)], bias + counts["ready"] * CLOCK_PERIOD


def model_swing(run, vvp, level, counts, name):
    """The model on the comparison's light and wake, swing of out and mean of vagc."""
    points, events, first, stop = comparison(level, counts)
    traces = run_model(run, vvp, name, points, events,
                       [(0, first - 2e-9, stop + 2e-9, 1)], stop + 5e-9)
    t, out, vagc, _ = traces[0]
    return figures.pattern_swing(t, out, first, stop), figures.window_mean(t, vagc, first, stop)


def sweep_levels():
    count = int(math.floor(10 * math.log10(SWEEP_LAST / SWEEP_FIRST) + 1e-9))
    levels = [SWEEP_FIRST * 10 ** (k / 10.0) for k in range(count + 1)]
    if levels[-1] < SWEEP_LAST * (1 - 1e-6):
        levels.append(SWEEP_LAST)
    return levels


def sweep_in_model(run, vvp, counts):
    levels = sweep_levels()
    span = SWEEP_ENABLE + FIRST_BIT + SWEEP_PATTERNS * PATTERN * PERIOD + 50e-9
    points, events, windows, starts = [], [(0.0, 0, 1, 0)], [], []
    for tag, level in enumerate(levels):
        origin = tag * span
        bits, light = light_points(level, SWEEP_PATTERNS)
        points.extend((origin + t, i) for t, i in light)
        points.append((origin + span - 1e-9, light[-1][1]))
        wake, _ = wake_events(origin + SWEEP_ENABLE, counts)
        events += wake + [(origin + span - 20e-9, 0, 1, 0)]
        stop = origin + FIRST_BIT + len(bits) * PERIOD
        windows.append((tag, stop - PATTERN * PERIOD - 10e-9, stop + 25e-9, 1))
        starts.append(origin + FIRST_BIT)
    traces = run_model(run, vvp, "model_sweep", points, events, windows, len(levels) * span)

    bits = prbs.prbs7(SEED, PATTERN * SWEEP_PATTERNS)
    rows = []
    for tag, level in enumerate(levels):
        t, out, vagc, decision = traces[tag]
        stop = starts[tag] + len(bits) * PERIOD
        swing = figures.pattern_swing(t, out, stop - PATTERN * PERIOD, stop)
        errors, pwd = figures.decision_pwd(t, decision, bits, PERIOD, starts[tag])
        vagc_mean = figures.window_mean(t, vagc, stop - PATTERN * PERIOD, stop)
        rows.append((level, swing, errors, pwd, vagc_mean))
    return rows


def step_in_model(run, vvp, counts):
    low_patterns, high_patterns, back_patterns = STEP_PATTERNS
    total = low_patterns + high_patterns + back_patterns
    bits = prbs.prbs7(SEED, PATTERN * total)
    low_zero, low_one = prbs.levels(STEP_LOW, EXTINCTION_DB)
    high_zero, high_one = prbs.levels(STEP_HIGH, EXTINCTION_DB)
    up = FIRST_BIT + low_patterns * PATTERN * PERIOD
    down = up + high_patterns * PATTERN * PERIOD
    stop = FIRST_BIT + total * PATTERN * PERIOD
    ramp = prbs.EDGE_10_90 / 0.8
    points = [(0.0, 0.5 * (low_zero + low_one))]
    level = points[0][1]
    for k, bit in enumerate(bits):
        edge = FIRST_BIT + k * PERIOD
        high = up <= edge < down
        target = (high_one if high else low_one) if bit else (high_zero if high else low_zero)
        if target != level:
            points += [(edge - ramp / 2, level), (edge + ramp / 2, target)]
            level = target
    points.append((stop, level))
    wake, _ = wake_events(SWEEP_ENABLE, counts)
    events = [(0.0, 0, 1, 0)] + wake
    traces = run_model(run, vvp, "model_step", points, events, [(0, 0.0, stop + 2e-9, 10)],
                       stop + 5e-9)
    t, _, vagc, _ = traces[0]
    window = PATTERN * PERIOD
    before = figures.window_mean(t, vagc, up - window, up)
    high = figures.window_mean(t, vagc, down - window, down)
    after = figures.window_mean(t, vagc, stop - window, stop)
    if not high - before > 0.05:
        raise ModelError("vagc does not rise on the step to %g A p-p" % STEP_HIGH)
    acquire = figures.settle_time(t, vagc, up, down, STEP_BAND * (high - before), window)
    release = figures.settle_time(t, vagc, down, stop, STEP_BAND * (high - after), window)
    return acquire, release, before, high, after


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    try:
        run = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
        }
    except (KeyError, ValueError) as error:
        print("model: environment incomplete: %s" % error, file=sys.stderr)
        return 2
    run["param_name"] = "rx_model_params.svh"
    run["top"] = run["dir"] / "model_top.spice"
    command = "signoff sim signoff/savanna_rx.toml model --corner %s" % run["corner"]

    try:
        run["top"].write_text(top_netlist())
        counts = sequence_counts((ROOT / "rtl" / "rx_sequencer.sv").read_text())

        core = core_runs(run)
        later = later_runs(run)
        control = gain_control(run, core, later)
        params = run["dir"] / run["param_name"]
        params.write_text(parameter_file(run, core, later, control, command))
        noise = noise_run(run)

        transistors = {level: transistor_run(run, level, counts) for level in COMPARE_LEVELS}

        vvp = compile_model(run, params)
        model = {level: model_swing(run, vvp, level, counts, "model_compare_%gu" % (1e6 * level))
                 for level in COMPARE_LEVELS}
        worst, where = figures.amplitude_error_db({level: model[level][0] for level in model},
                                                  {level: transistors[level][0] for level in transistors})
        rows = sweep_in_model(run, vvp, counts)
        acquire, release, before, high, after = step_in_model(run, vvp, counts)
        sensitivity_dbm, sensitivity_swing = figures.sensitivity(
            noise, Q_BER_1E9, EXTINCTION_DB, RESPONSIVITY)
        dynamic_range = figures.dynamic_range_db(OVERLOAD_SWING, sensitivity_swing)
    except (OSError, ModelError, FigureError, ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        return 1

    with open(run["dir"] / "model_sweep.csv", "w") as handle:
        handle.write("ipp_ua,out_pp_mv,errors,pwd_pct,vagc_mv\n")
        for level, swing, errors, pwd, vagc in rows:
            handle.write("%.4f,%.3f,%d,%s,%.2f\n" % (1e6 * level, 1e3 * swing, errors,
                                                   "closed" if pwd is None else "%.3f" % pwd,
                                                   1e3 * vagc))

    for level in COMPARE_LEVELS:
        print("compare %7.1f uA p-p: transistors %7.2f mV, model %7.2f mV; vagc %7.1f mV, model %7.1f mV"
              % (1e6 * level, 1e3 * transistors[level][0], 1e3 * model[level][0],
                 1e3 * transistors[level][1], 1e3 * model[level][1]))
    print("core_pole_mhz = %.2f" % (1e-6 * core["core_pole"]))
    print("later_pole_mhz = %.2f" % (1e-6 * core["later_pole"]))
    print("coupling_corner_khz = %.2f" % (1e-3 * core["coupling_corner"]))
    for gear, _ in GEARS:
        print("%s_balance_mv = %.2f" % (gear, 1e3 * control["balance"][gear]))
    print("balance_swing_mv = %.2f" % (1e3 * control["balance_swing"]))
    print("follower_offset_mv = %.2f" % (1e3 * control["follower_offset"]))
    print("bleed_v_per_us = %.4f" % (1e-6 * control["bleed"]))
    print("follower_slope_mv = %.2f" % (1e3 * control["follower_slope"]))
    print("fast_trip_mv = %.2f" % (1e3 * control["fast_trip"]))
    print("preset_drop_mv = %.2f" % (1e3 * control["preset_drop"]))
    print("peak_kick_mv = %.2f" % (1e3 * control["kick"]))
    print("wake_tau_ns = %.2f" % (1e9 * later["wake_tau"]))
    print("input_noise_na = %.2f" % (1e9 * noise))
    print("acquire_us = %.3f" % (1e6 * acquire))
    print("release_us = %.3f" % (1e6 * release))
    print("worst_level_ua = %.1f" % (1e6 * where))
    print("amp_error_db = %.3f" % worst)
    print("sensitivity_dbm = %.2f" % sensitivity_dbm)
    print("dynamic_range_db = %.2f" % dynamic_range)
    return 0


if __name__ == "__main__":
    sys.exit(main())
