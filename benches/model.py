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
DETECTOR_AMPLITUDES = [0.0, 0.06, 0.1, 0.14, 0.2]
DETECTOR_BITS = 96
DETECTOR_STEP = "0.2n"
FIT_SETTLE_PATTERNS = 3
MODEL_STEP = 0.1e-9
# in rises with the light, which moves the trip of the overload pair
OVERLOAD_IN_RISE = 0.1
OVERLOAD_DROPS = [0.0, 0.03, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12, 0.15, 0.2, 0.3, 0.5]
SERVO_SIEMENS = 1e-3
DETECTOR_SETTLE_BITS = 32
FOLLOWER_STEP_UP = 0.04
FOLLOWER_STEP_DOWN = 0.15
FOLLOWER_STEP_AT = 100e-9
# drawn values of agc_peak, which the extracted core does not name
HOLD_CAP = 2e-12
MEAN_TAU = 195e3 * 2e-12
ACQUIRE_TIME = 0.8e-6
ACQUIRE_SINK = 0.6e-6
PRECHARGE_SINK = 5e-6
FAST_SINK = 2e-6
FAST_TRIP = 0.03

# comparison with the transistors
# Both start in power-down with the light on, wake as the sequencer drives
# them, and are compared over their last pattern. At 10 uA p-p the peak loop
# alone lifts vagc with a small error and takes about 10 us to settle at the
# slow corners, so that level runs sixteen patterns and the others eight.
COMPARE_LEVELS = [10e-6, 46e-6, 215e-6, 1000e-6]
COMPARE_PATTERNS = 8
SLOW_LEVEL = 10e-6
SLOW_PATTERNS = 16
COMPARE_ENABLE = 1e-6
LIGHT_LEAD = 90e-9
# The regulated swing is set by the follower law, which is fitted on a
# whole-circuit run at a level that the comparison does not use.
CALIBRATION_LEVEL = 100e-6
CALIBRATION_STEPS = 10
# The largest step of the long transients. At 200 ps eye1m at tt gave the
# same errors and swing as at 100 ps, and pwd within 0.01 %.
TRAN_MAX_STEP = "200p"

# model runs
CLOCK_PERIOD = 51.44e-9
SYNC_CLOCKS = 2
SWEEP_FIRST = 1e-6
SWEEP_LAST = 2e-3
SWEEP_PATTERNS = 6
SWEEP_ENABLE = 1e-6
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
Xdut     vdd 0 in out ibias en_bias precharge rx_analog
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
Cpd      in        cathode   0.6p
Idc      cathode   in        DC 0 AC 1
Vforce   force     0         DC 0
Rforce   force     xdut.vagc 1e12
""" + CIRCUIT
    dark_nodes = [("tia_out", "xdut.tia_out"), ("in", "in"), ("gp", "xdut.gp"),
                  ("pk", "xdut.pk"), ("out", "out"), ("vagc", "xdut.vagc")]
    control = ["op"]
    for name, node in dark_nodes:
        control.append("let dark_%s = v(%s)" % (name, node))
        control.append("echo \"dark_%s = $&dark_%s\"" % (name, name))
    control += ["ac dec 40 100k 3g",
               "wrdata core_ac.dat v(xdut.tia_out) v(out) v(xdut.xgain.gate_sig)",
               "destroy all",
               "alter @rforce[resistance] = 1"]
    for i, vagc in enumerate(pole_vagc(grid)):
        control.append("alter @vforce[dc] = %.5f" % vagc)
        for j, current in enumerate(pole_currents()):
            control.append("alter @idc[dc] = %g" % current)
            control.append("ac dec 40 1meg 10g")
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

    frequency, (tia_ac, out_ac, gate_ac) = figures.read_columns(
        run["dir"] / "core_ac.dat", ["~v(xdut.tia_out)", "~v(out)", "~v(xdut.xgain.gate_sig)"])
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
    return {
        "grid": grid, "tia": tia, "in": level_in, "dark": dark,
        "core_pole": core_pole, "later_pole": later_pole, "coupling_corner": coupling_corner,
        "poles": poles,
        "divider": abs(gate_ac[mid] / tia_ac[mid]),
        "later_gain": abs(later[mid]),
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
Cpd      in        cathode   0.6p
Vdrive   xdut.xgain.gate_sig xdut.xgain.vrep DC 0
""" + CIRCUIT
    control = ["dc vdrive %g %g %g" % (DRIVE_FIRST, DRIVE_LAST, DRIVE_STEP),
               "wrdata later_dc.dat v(xdut.gp) v(out)",
               "destroy all",
               "save out xdut.tia_out",
               "tran 0.2n 1u",
               "wrdata wake.dat v(out) v(xdut.tia_out)"]
    run_deck(run, "model_later", deck_text("model later stages and wake-up", run, body,
                                            "\n".join(control)))

    drive, (gp, out) = figures.read_columns(run["dir"] / "later_dc.dat", ["v(xdut.gp)", "v(out)"])
    count = int(round((DRIVE_LAST - DRIVE_FIRST) / DRIVE_STEP)) + 1
    if len(drive) != count:
        raise ModelError("later-stage sweep has %d points, not %d" % (len(drive), count))
    time, (wake_out, wake_tia) = figures.read_columns(run["dir"] / "wake.dat",
                                                      ["v(out)", "v(xdut.tia_out)"])
    start, final = wake_tia[0], wake_tia[-1]
    if not final - start > 0.05:
        raise ModelError("tia_out does not rise after enable (%.3f to %.3f V)" % (start, final))
    rise = figures.level_crossing(time, wake_tia, start + (1 - math.exp(-1)) * (final - start))
    return {"gp": gp, "out": out, "out_power_down": wake_out[0],
            "wake_tau": rise - 21e-9}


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


def operating_deck(run, dark, netlist):
    """Overload rates by DC servo, stage1's level, and the drawn time constants."""
    middle = run["vdd"] / 2
    lines = [SUPPLIES,
             "Ven      en_bias   0         DC {vdd}",
             "Vpre     pre0      0         DC 0",
             "Xbias    ibias en_bias nbias pbias vdd 0 bias_gen",
             "Vgpdark  gpdark    0         DC %.5f" % dark["gp"],
             "Cpddark  indark    0         0.6p",
             "Xcoredark indark tiadark vagcdark gpdark pkdark refdark en_bias pre0 pbias nbias vdd 0 rx_core",
             "Xampdark pkdark refdark indark tiadark vagcdark en_bias nbias vdd 0 agc_amp",
             "Bservodark xampdark.stage1 0 I = %g * (%.5f - v(vagcdark))" % (SERVO_SIEMENS, middle),
             "Vpk      pkover    0         DC %.5f" % dark["pk"]]

    # overload path with pk equal to ref, the drop set directly, at two levels of in
    for side, level in overload_levels(dark):
        lines.append("Vin%s in%s 0 DC %.5f" % (side, side, level))
        for j, drop in enumerate(OVERLOAD_DROPS):
            names = (side, j)
            lines.append("Vtia%s%d tia%s%d 0 DC %.5f" % (names + names + (level - drop,)))
            lines.append("Xover%s%d pkover pkover in%s tia%s%d vagc%s%d en_bias nbias vdd 0 agc_amp"
                         % (names + (side,) + names + names))
            lines.append("Bservo%s%d xover%s%d.stage1 0 I = %g * (%.5f - v(vagc%s%d))"
                         % (names + names + (SERVO_SIEMENS, middle) + names))

    # the highest vagc, with the overload path free
    lines.append("Vtiaceil tiaceil 0 DC %.5f" % (dark["in"] - OVERLOAD_DROPS[-1]))
    lines.append("Xceil pkover pkover inlow tiaceil vagcceil en_bias nbias vdd 0 agc_amp")

    # copies of drawn devices whose time constants the model takes
    copies = [("cint", "agc_amp", "XCint"), ("rzero", "agc_amp", "XRzero"),
              ("rlp", "agc_amp", "XRlp"), ("clp", "agc_amp", "XClp"),
              ("csig", "gain_stage", "XCsig"), ("rpsig", "gain_stage", "XRpsig")]
    for name, cell, device in copies:
        words = device_line(netlist, cell, device)
        if name.startswith("c"):
            lines.append("V%s n%s 0 DC 0 AC 1" % (name, name))
            lines.append(copy_device(words, "X" + name, ["n" + name, "0"]))
        else:
            lines.append("V%s n%s 0 DC 1 AC 0" % (name, name))
            lines.append(copy_device(words, "X" + name, ["n" + name, "0", "0"]))

    control = ["op"]
    probes = [("vagc_ceiling", "v(vagcceil)"), ("stage1", "v(xampdark.stage1)"),
              ("vagc_dark", "v(vagcdark)")]
    probes += [("vagc_%s%d" % (side, j), "v(vagc%s%d)" % (side, j))
               for side, _ in overload_levels(dark) for j in range(len(OVERLOAD_DROPS))]
    probes += [("i_%s" % name, "abs(i(v%s))" % name) for name in ("rzero", "rlp", "rpsig")]
    for name, expression in probes:
        control.append("let %s = %s" % (name, expression))
        control.append("echo \"%s = $&%s\"" % (name, name))
    control.append("ac lin 1 1meg 1meg")
    for name in ("cint", "clp", "csig"):
        control.append("let i_%s = mag(i(v%s))" % (name, name))
        control.append("echo \"i_%s = $&i_%s\"" % (name, name))
    return run_deck(run, "model_agc_op", deck_text("model gain-control operating point", run,
                                                  "\n".join(lines) + "\n", "\n".join(control)))


def detector_deck(run, dark, stage1, bits, stop):
    """Detector runs on PRBS at gp, each with stage1 pinned at its level."""
    gp_dark = dark["gp"]
    lines = [SUPPLIES,
             "Ven      en_bias   0         DC {vdd}",
             "Vpre     pre0      0         DC 0",
             "Xbias    ibias en_bias nbias pbias vdd 0 bias_gen"]
    for k, amplitude in enumerate(DETECTOR_AMPLITUDES):
        points = prbs.waveform(bits, gp_dark - amplitude / 2, gp_dark + amplitude / 2, FIRST_BIT)
        lines.append("Vgp%d gp%d 0 PWL(" % (k, k))
        lines.extend("+ %.6e %.6f" % point for point in points)
        lines.append("+ )")
        lines.append("Cpd%d in%d 0 0.6p" % (k, k))
        lines.append("Xcore%d in%d tia%d vagc%d gp%d pk%d ref%d en_bias pre0 pbias nbias vdd 0 rx_core"
                     % ((k,) * 7))
        lines.append("Xamp%d pk%d ref%d in%d tia%d vagc%d en_bias nbias vdd 0 agc_amp" % ((k,) * 6))
        lines.append("Vpin%d xamp%d.stage1 0 DC %.5f" % (k, k, stage1))

    # follower steps, down far enough to cut it off, and up
    for name, size in (("down", -FOLLOWER_STEP_DOWN), ("up", FOLLOWER_STEP_UP)):
        step = [(0, gp_dark), (FOLLOWER_STEP_AT, gp_dark), (FOLLOWER_STEP_AT + 1e-9, gp_dark + size)]
        lines.append("Vgp%s gp%s 0 PWL(%s)" % (name, name, " ".join("%.4e %.6f" % s for s in step)))
        lines.append("Cpd%s in%s 0 0.6p" % (name, name))
        lines.append("Xcore%s in%s tia%s vagc%s gp%s pk%s ref%s en_bias pre0 pbias nbias vdd 0 rx_core"
                     % ((name,) * 7))
        lines.append("Vvagc%s vagc%s 0 DC 0" % (name, name))

    count = len(DETECTOR_AMPLITUDES)
    names = ["v(pkdown)", "v(pkup)"]
    names += ["v(pk%d)" % k for k in range(count)] + ["v(ref%d)" % k for k in range(count)]
    names += ["i(vpin%d)" % k for k in range(count)]
    saves = ["pkdown", "pkup"] + ["pk%d ref%d vpin%d#branch" % (k, k, k) for k in range(count)]
    control = ["save %s" % " ".join(saves),
               "tran %s %.4e" % (DETECTOR_STEP, stop),
               "wrdata detector.dat %s" % " ".join(names)]
    run_deck(run, "model_detector", deck_text("model detector", run, "\n".join(lines) + "\n",
                                              "\n".join(control)))
    return names


def unit_wave(patterns):
    """PRBS of 1 V p-p about 0, sampled at the model's step."""
    bits = prbs.prbs7(SEED, PATTERN * patterns)
    points = prbs.waveform(bits, -0.5, 0.5, FIRST_BIT)
    wave, index = [], 0
    for n in range(int((FIRST_BIT + len(bits) * PERIOD) / MODEL_STEP)):
        t = (n + 1) * MODEL_STEP
        while index < len(points) - 2 and points[index + 1][0] <= t:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        wave.append(v0 if t <= t0 else v1 if t >= t1 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return wave


def gain_control(run, core, later):
    dark = core["dark"]
    netlist = Path(run["netlist"]).read_text()
    log = operating_deck(run, dark, netlist)

    cint = echoed(log, "i_cint") / (2 * math.pi * 1e6)
    clp = echoed(log, "i_clp") / (2 * math.pi * 1e6)
    csig = echoed(log, "i_csig") / (2 * math.pi * 1e6)
    rzero = 1.0 / echoed(log, "i_rzero")
    rlp = 1.0 / echoed(log, "i_rlp")
    rpsig = 1.0 / echoed(log, "i_rpsig")
    for value, name in ((cint, "Cint"), (clp, "Clp"), (csig, "Csig")):
        if not 0.1e-12 < value < 100e-12:
            raise ModelError("%s reads %.3g F" % (name, value))
    ceiling = echoed(log, "vagc_ceiling")
    stage1 = echoed(log, "stage1")
    middle = run["vdd"] / 2
    if abs(echoed(log, "vagc_dark") - middle) > 0.05:
        raise ModelError("the servo does not hold vagc near %.2f V" % middle)

    # A servo's current is what stage1 would take, and the integrator runs at
    # that current over Cint.
    overload = {}
    for side, _ in overload_levels(dark):
        rates = [SERVO_SIEMENS * (echoed(log, "vagc_%s%d" % (side, j)) - middle) / cint * 1e-6
                 for j in range(len(OVERLOAD_DROPS))]
        if not rates[-1] > rates[0]:
            raise ModelError("the overload path does not lift vagc at %.0f mV" % (1e3 * OVERLOAD_DROPS[-1]))
        overload[side] = [r - rates[0] for r in rates]

    bits = prbs.prbs7(SEED, 2 * PATTERN)
    start = FIRST_BIT + DETECTOR_SETTLE_BITS * PERIOD
    stop = start + DETECTOR_BITS * PERIOD
    names = detector_deck(run, dark, stage1, bits, stop)
    time, columns = figures.read_columns(run["dir"] / "detector.dat", names)
    trace = dict(zip(names, columns))
    count = len(DETECTOR_AMPLITUDES)
    differences, detector = [], []
    for k in range(count):
        pk, ref = trace["v(pk%d)" % k], trace["v(ref%d)" % k]
        differences.append(figures.window_mean(time, [a - b for a, b in zip(pk, ref)], start, stop))
        detector.append(-figures.window_mean(time, trace["i(vpin%d)" % k], start, stop) / cint * 1e-6)
    if not detector[0] < 0:
        raise ModelError("the detector does not pull vagc down without signal (%.3g V/us)"
                         % detector[0])
    balance = figures.zero_crossing(DETECTOR_AMPLITUDES, detector)
    for a, b in zip(differences, differences[1:]):
        if not b > a:
            raise ModelError("pk - ref does not grow with the amplitude at gp")

    # The bleed comes from the step down. The slope from the step up is only a
    # start, because the follower is slower on the short bits of PRBS, so it
    # is fitted to give the transistors' pk - ref at the balance amplitude.
    bleed, step_slope = figures.follower_law(time, trace["v(pkdown)"], trace["v(pkup)"],
                                             FOLLOWER_STEP_AT, FOLLOWER_STEP_UP)
    offset = differences[0]
    differences = [d - offset for d in differences]
    target = figures.interpolate(DETECTOR_AMPLITUDES, differences, balance)
    settle = int(round(FIT_SETTLE_PATTERNS * PATTERN * PERIOD / MODEL_STEP))
    unit = unit_wave(FIT_SETTLE_PATTERNS + 1)
    slope = figures.fit_follower_slope(unit, balance, target, bleed, MODEL_STEP, MEAN_TAU,
                                       FAST_TRIP, FAST_SINK / HOLD_CAP, settle)

    return {
        "detector_levels": differences, "detector_rates": detector,
        "overload_drops": OVERLOAD_DROPS, "overload_rates": overload["low"],
        "overload_rates_high": overload["high"], "overload_in": [l for _, l in overload_levels(dark)],
        "balance_pp": balance, "bleed": bleed, "follower_slope": slope, "step_slope": step_slope,
        "follower_offset": offset, "ceiling": ceiling,
        "zero_tau": rzero * cint, "overload_tau": rlp * clp, "precharge_tau": rpsig * csig,
        "cint": cint,
    }


# ------------------------------------------------------------------------------
# Noise and sensitivity
# ------------------------------------------------------------------------------

def noise_run(run):
    body = SUPPLIES + """Ven      en_src    0         DC {vdd}
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0
Rpre     pre_src   precharge 1k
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


def comparison(level, release_count, ready_count):
    """Light, wake events and last-pattern window of a comparison run."""
    start = COMPARE_ENABLE - LIGHT_LEAD
    bits, points = light_points(level, compare_patterns(level), start)
    stop = start + len(bits) * PERIOD
    wake, _ = wake_events(COMPARE_ENABLE, release_count, ready_count)
    return points, [(0.0, 0, 1)] + wake, stop - PATTERN * PERIOD, stop


def wake_sources(run, events):
    """PWL sources for en_bias and precharge from the model's wake events."""
    vdd = run["vdd"]
    lines = []
    for name, index in (("en", 1), ("pre", 2)):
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


def compare_patterns(level):
    return SLOW_PATTERNS if level <= SLOW_LEVEL else COMPARE_PATTERNS


def transistor_run(run, level, release_count, ready_count):
    """Whole circuit from power-down, out swing over the last pattern."""
    name = "tran_%gu" % (level * 1e6)
    points, events, first, stop = comparison(level, release_count, ready_count)
    stimulus = prbs.spice_text("light_model", points, "benches/model.py, %g A p-p" % level)
    body = SUPPLIES + wake_sources(run, events) + """Ren      en_src    en_bias   1k
Rpre     pre_src   precharge 1k
Xpd      in cathode light_model
""" + CIRCUIT + "\n" + stimulus
    control = ["save out",
               "tran 100p %.5e 0 %s" % (stop + 2e-9, TRAN_MAX_STEP),
               "wrdata %s.dat v(out)" % name]
    run_deck(run, name, deck_text("model comparison at %g A p-p" % level, run, body,
                                  "\n".join(control)))
    time, (out,) = figures.read_columns(run["dir"] / (name + ".dat"), ["v(out)"])
    return figures.pattern_swing(time, out, first, stop)


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def parameter_file(run, core, later, control, command):
    vdd = run["vdd"]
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
        ("COUPLING_DIVIDER", "%.5f" % core["divider"], "AC from tia_out to the pair gate at 10 MHz"),
        ("LATER_TAU_NS", "%.5f" % (1e9 / (2 * math.pi * core["later_pole"])),
         "later poles, AC from tia_out to out"),
        ("PRECHARGE_TAU_NS", "%.3f" % (1e9 * control["precharge_tau"]),
         "precharge short, Rpsig and Csig of gain_stage"),
        ("LATER_COUNT", "%d" % len(later["gp"]), "later stages, DC sweep of the pair drive"),
        ("LATER_DRIVE_FIRST", "%.4f" % DRIVE_FIRST, ""),
        ("LATER_DRIVE_STEP", "%.4f" % DRIVE_STEP, ""),
        ("LATER_GP_DARK", "%.6f" % core["dark"]["gp"], "dark operating point"),
        ("OUT_POWER_DOWN", "%.6f" % later["out_power_down"], "wake-up run, en_bias low"),
        ("WAKE_TAU_NS", "%.3f" % (1e9 * later["wake_tau"]), "wake-up run, rise of tia_out"),
        ("MEAN_TAU_NS", "%.3f" % (1e9 * MEAN_TAU), "agc_peak Rcm and Ccm as drawn"),
        ("BLEED_V_PER_US", "%.5f" % (1e-6 * control["bleed"]),
         "detector run, peak after a step down"),
        ("FOLLOWER_SLOPE", "%.5f" % control["follower_slope"],
         "whole-circuit run at %g uA p-p, swing of the last pattern" % (1e6 * CALIBRATION_LEVEL)),
        ("ACQUIRE_NS", "%.1f" % (1e9 * ACQUIRE_TIME), "agc_peak acquisition timer as drawn"),
        ("ACQUIRE_DROOP_V_PER_US", "%.4f" % (1e-6 * ACQUIRE_SINK / HOLD_CAP),
         "agc_peak acquisition sinks as drawn"),
        ("PRECHARGE_DROOP_V_PER_US", "%.4f" % (1e-6 * PRECHARGE_SINK / HOLD_CAP),
         "agc_peak precharge sinks as drawn"),
        ("FAST_TRIP", "%.4f" % FAST_TRIP, "agc_peak fast release as drawn"),
        ("FAST_DROOP_V_PER_US", "%.4f" % (1e-6 * FAST_SINK / HOLD_CAP), ""),
        ("OVERLOAD_TAU_NS", "%.3f" % (1e9 * control["overload_tau"]), "Rlp and Clp of agc_amp"),
        ("ZERO_TAU_NS", "%.3f" % (1e9 * control["zero_tau"]), "Rzero and Cint of agc_amp"),
        ("VAGC_CEILING", "%.5f" % control["ceiling"], "agc_amp with the overload path free"),
        ("DETECTOR_COUNT", "%d" % len(control["detector_levels"]),
         "gain-control run, servo on stage1"),
        ("OVERLOAD_COUNT", "%d" % len(control["overload_drops"]), ""),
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
    lines += ["",
              "real core_tia        [0:%d];" % (len(grid) * count - 1),
              "real core_in         [0:%d];" % (len(grid) * count - 1),
              "real pole_frequency  [0:%d];" % (len(core["poles"]) * len(core["poles"][0]) - 1),
              "real pole_quality    [0:%d];" % (len(core["poles"]) * len(core["poles"][0]) - 1),
              "real later_gp        [0:%d];" % (len(later["gp"]) - 1),
              "real later_out       [0:%d];" % (len(later["gp"]) - 1),
              "real detector_level  [0:%d];" % (len(control["detector_levels"]) - 1),
              "real detector_slope  [0:%d];" % (len(control["detector_levels"]) - 1),
              "real overload_drop   [0:%d];" % (len(control["overload_drops"]) - 1),
              "real overload_slope  [0:%d];" % (len(control["overload_drops"]) - 1),
              "real overload_high   [0:%d];" % (len(control["overload_drops"]) - 1),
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
    for k, (gp, out) in enumerate(zip(later["gp"], later["out"])):
        lines.append("  later_gp[%d] = %.6f; later_out[%d] = %.6f;" % (k, gp, k, out))
    order = sorted(range(len(control["detector_levels"])), key=lambda k: control["detector_levels"][k])
    for n, k in enumerate(order):
        lines.append("  detector_level[%d] = %.6f; detector_slope[%d] = %.6f;"
                     % (n, control["detector_levels"][k], n, control["detector_rates"][k]))
    for k, (drop, rate, high) in enumerate(zip(control["overload_drops"], control["overload_rates"],
                                               control["overload_rates_high"])):
        lines.append("  overload_drop[%d] = %.4f; overload_slope[%d] = %.6f; overload_high[%d] = %.6f;"
                     % (k, drop, k, rate, k, high))
    lines.append("end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def sequence_counts():
    text = (ROOT / "rtl" / "rx_sequencer.sv").read_text()
    counts = {}
    for name in ("RELEASE_COUNT", "READY_COUNT"):
        found = re.search(r"%s\s*=\s*(\d+)" % name, text)
        if not found:
            raise ModelError("rx_sequencer.sv has no %s" % name)
        counts[name] = int(found.group(1))
    return counts["RELEASE_COUNT"], counts["READY_COUNT"]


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
        "".join("%.4f %d %d\n" % (1e9 * t, b, p) for t, b, p in events))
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


def wake_events(enable, release_count, ready_count):
    bias = enable + SYNC_CLOCKS * CLOCK_PERIOD
    return [(bias, 1, 1), (bias + release_count * CLOCK_PERIOD, 1, 0)], \
        bias + ready_count * CLOCK_PERIOD


def model_swing(run, vvp, level, release_count, ready_count, name):
    """The model on the comparison's light and wake, swing over the last pattern."""
    points, events, first, stop = comparison(level, release_count, ready_count)
    traces = run_model(run, vvp, name, points, events,
                       [(0, first - 2e-9, stop + 2e-9, 1)], stop + 5e-9)
    t, out, _, _ = traces[0]
    return figures.pattern_swing(t, out, first, stop)


def compare_in_model(run, vvp, release_count, ready_count):
    return {level: model_swing(run, vvp, level, release_count, ready_count,
                               "model_compare_%gu" % (1e6 * level))
            for level in COMPARE_LEVELS}


def calibrate_follower(run, core, later, control, command, release_count, ready_count):
    """Follower slope at which the model's swing meets the transistors' at one level.

    The swing rises with the slope, so the slope is bisected on a log scale
    between half and twice the value from the detector runs.
    """
    target = transistor_run(run, CALIBRATION_LEVEL, release_count, ready_count)
    params = run["dir"] / run["param_name"]

    def swing(slope):
        control["follower_slope"] = slope
        params.write_text(parameter_file(run, core, later, control, command))
        vvp = compile_model(run, params)
        return model_swing(run, vvp, CALIBRATION_LEVEL, release_count, ready_count,
                           "model_calibration")

    low, high = 0.5 * control["follower_slope"], 2.0 * control["follower_slope"]
    if not swing(low) < target < swing(high):
        raise ModelError("no follower slope from %.1f to %.1f mV gives the transistors' "
                         "%.2f mV at %g A p-p" % (1e3 * low, 1e3 * high, 1e3 * target,
                                                  CALIBRATION_LEVEL))
    for _ in range(CALIBRATION_STEPS):
        middle = math.sqrt(low * high)
        if swing(middle) < target:
            low = middle
        else:
            high = middle
    control["follower_slope"] = math.sqrt(low * high)
    params.write_text(parameter_file(run, core, later, control, command))
    return target


def sweep_levels():
    count = int(math.floor(10 * math.log10(SWEEP_LAST / SWEEP_FIRST) + 1e-9))
    levels = [SWEEP_FIRST * 10 ** (k / 10.0) for k in range(count + 1)]
    if levels[-1] < SWEEP_LAST * (1 - 1e-6):
        levels.append(SWEEP_LAST)
    return levels


def sweep_in_model(run, vvp, release_count, ready_count):
    levels = sweep_levels()
    span = SWEEP_ENABLE + FIRST_BIT + SWEEP_PATTERNS * PATTERN * PERIOD + 50e-9
    points, events, windows, starts = [], [(0.0, 0, 1)], [], []
    for tag, level in enumerate(levels):
        origin = tag * span
        bits, light = light_points(level, SWEEP_PATTERNS)
        points.extend((origin + t, i) for t, i in light)
        points.append((origin + span - 1e-9, light[-1][1]))
        wake, _ = wake_events(origin + SWEEP_ENABLE, release_count, ready_count)
        events += wake + [(origin + span - 20e-9, 0, 1)]
        stop = origin + FIRST_BIT + len(bits) * PERIOD
        windows.append((tag, stop - 2 * PATTERN * PERIOD, stop + 5e-9, 1))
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


def step_in_model(run, vvp, release_count, ready_count):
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
    wake, _ = wake_events(SWEEP_ENABLE, release_count, ready_count)
    events = [(0.0, 0, 1)] + wake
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
        release_count, ready_count = sequence_counts()

        core = core_runs(run)
        later = later_runs(run)
        control = gain_control(run, core, later)
        params = run["dir"] / run["param_name"]
        calibration = calibrate_follower(run, core, later, control, command,
                                         release_count, ready_count)
        noise = noise_run(run)

        transistors = {level: transistor_run(run, level, release_count, ready_count)
                       for level in COMPARE_LEVELS}

        vvp = compile_model(run, params)
        model = compare_in_model(run, vvp, release_count, ready_count)
        worst, where = figures.amplitude_error_db(model, transistors)
        rows = sweep_in_model(run, vvp, release_count, ready_count)
        acquire, release, before, high, after = step_in_model(run, vvp, release_count, ready_count)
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
        print("compare %7.1f uA p-p: transistors %7.2f mV, model %7.2f mV"
              % (1e6 * level, 1e3 * transistors[level], 1e3 * model[level]))
    print("core_pole_mhz = %.2f" % (1e-6 * core["core_pole"]))
    print("later_pole_mhz = %.2f" % (1e-6 * core["later_pole"]))
    print("coupling_corner_khz = %.2f" % (1e-3 * core["coupling_corner"]))
    print("detector_balance_mv = %.2f" % (1e3 * control["balance_pp"]))
    print("bleed_v_per_us = %.4f" % (1e-6 * control["bleed"]))
    print("follower_slope_mv = %.2f" % (1e3 * control["follower_slope"]))
    print("calibration_mv = %.2f" % (1e3 * calibration))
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
