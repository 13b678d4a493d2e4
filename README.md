# savanna-rx

savanna-rx is a transimpedance front end for a 155.52 Mb/s STM-1 fibre
receiver, built as a hard analog macro on IHP SG13G2 with sg13_lv devices,
rppd and rhigh resistors and cap_cmim capacitors. It runs from 1.14 V to
1.26 V over -40 C to 85 C. A PIN photodiode drives `in`, and `out` feeds the
input of a limiting amplifier. An automatic gain control closes an nMOS
shunt across the feedback resistor as the light grows, so one macro resolves
a few microamperes and still passes a 1 mA peak-to-peak overload with an open
eye. Its detector holds the peaks of both outputs of the gain stage against
their common mode, and its loop runs in two gears: fast while it acquires and
ten times slower in regulation, so it does not follow the data. While it
acquires, the holds droop eight times faster and the coupling into the gain
stage runs at 0.1 us instead of 0.5 us, so the loop does not overshoot and the
level of `out` has settled when `ready` rises. A small
sequencer enables the bias, precharges the gain control, shifts it into the
slow gear and raises `ready` after fixed counts of the 19.44 MHz bench
clock.

## 1. Block diagram

The signal path and the gain-control loop are shown below.

```
          +---------------------- Rf (rppd) ----------------------+
          +------------- shunt nMOS (gate = vagc) ----------------+
          |                                                       |
 in o-----+--[ tia_input ]--tia_out--||--[ gain_stage ]--gp--[ sf_buffer ]--buf--[ out_driver ]--o out
 (PD)        cascode CS, pMOS load      AC    nMOS pair   |     nMOS follower       pMOS follower
                                      coupling         gp, gn--[ agc_peak ]--pkp, pkn, ref--[ agc_amp ]--vagc
 ibias o--[ bias_gen ]--nbias, pbias
 en, clk o--[ rx_sequencer ]--en_bias, precharge, slow, ready o
```

The blocks are one SPICE subcircuit each in `ip/`. `rx_core` holds the input
stage, the shunt and the peak detector, and is drawn by `layout/rx_core.py`
with the kit's PCells. Every bench simulates its extracted netlist.
`rx_analog` is the top of the analog blocks. The sequencer is SystemVerilog in
`rtl/`.

## 2. Ports

The macro has the ports below. Digital levels are 1.2 V CMOS on `vdd`.

| Port      | Direction  | Function                                              |
|-----------|------------|-------------------------------------------------------|
| vdd       | supply     | 1.14 V to 1.26 V                                      |
| vss       | ground     | substrate and return                                  |
| in        | analog in  | photodiode anode, photocurrent flows into the pin     |
| out       | analog out | single-ended data output to the limiting amplifier    |
| ibias     | analog in  | 50 uA reference current sourced into the pin          |
| en        | digital in | enable, low for power-down, clears the sequencer      |
| clk       | digital in | 19.44 MHz bench clock                                 |
| ready     | digital out| high once the output DC level has settled             |

## 3. Results

The table gives the worst value over the four corners (tt, ss_cold, ss_hot,
ff_hot) of `signoff run signoff/savanna_rx.toml` in the `.ci/run` of a clean
clone of commit dcc2044 on 2026-12-25. The datasheet (`doc/datasheet.rst`)
gives every row at every corner from the same run. rx_core is simulated from
its extracted layout (capacitance only), and every other block from its
schematic with estimated wire loads. Errors and PWD are taken at the
limiting-amplifier model's own decision.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transimpedance at 1 MHz, gain control idle | >= 76 dBohm | 80.1 dBohm | ff_hot | met |
| -3 dB bandwidth, from the midband level | >= 100 MHz | 188 MHz | ss_hot | met |
| Input noise, 10 kHz to 117 MHz | <= 80 nA | 25.8 nA | ff_hot | met |
| PWD at 1 mA p-p | <= 15 % UI | 5.85 % | ss_cold | met |
| Dark output offset, sigma of 30 samples | <= 6.667 mV | 4.18 mV | tt | met |
| Supply power | <= 10 mW | 4.23 mW | tt | met |
| Wake-up, en to ready | <= 2 us | 1.899 us | ss_cold | met |
| Output level at ready, from final | <= 20 mV | 15.7 mV | ff_hot (lit) | met, 8.7 to 15.3 mV elsewhere |
| Bit errors at 5 uA p-p, last pattern | 0 | 0 | every corner | met |
| Phase margin, gain control idle | >= 45 deg | 79.7 deg | ss_cold, -40 C | met |
| Phase margin, over the grid | >= 45 deg | 51.8 deg | ss_cold, -40 C | met |
| Gain-control drift, last two patterns | <= 2 % | 0.07 % | ss_cold | met |
| Model amplitude against transistors, 10 uA to 1 mA | <= 1 dB | 1.30 dB | ss_cold | missed; 0.70 dB tt, 0.74 dB ss_hot and 0.99 dB ff_hot met |
| Bit errors after ready, 5 uA, 10 uA, 100 uA, 300 uA, 1 mA, 2 mA p-p, and 15.5 (two data phases), 25 and 30 uA p-p at ss_cold (own rows) | 0 | 0 | every corner | met |
| Output level at ready, from final, 10 uA, 100 uA, 300 uA, 1 mA, 2 mA p-p, and 25 and 30 uA p-p at ss_cold (own rows) | <= 20 mV | 17.1 mV | ff_hot, 2 mA | met, 8.5 and 2.8 mV at 25 and 30 uA |
| Output level at ready, from final, 15.5 uA p-p at ss_cold, PRBS seeds 16 and 64 (own rows) | <= 20 mV | 28.3 mV | ss_cold, seed 16 | missed, 22.9 mV with seed 64 |
| vagc at 5 uA p-p, ten patterns after ready (own row) | <= 100 mV | 0.20 mV | ff_hot | met |
| vagc ripple over the last pattern at 1 mA p-p, one-bit mean (own row) | <= 5 mV | 1.78 mV | ff_hot | met |
| Smallest isolated bit at 1 mA p-p, over the mean swing (own row) | >= 80 % | 97.5 % | tt | met |
| Errors in and after 72 equal bits, 5 uA and 1 mA p-p (own rows) | 0 | 0 | every corner | met |
| Step from 5 uA to 1 mA p-p, to the last error (own row) | <= 1.5 us | 1.28 us | ss_cold | met |
| Errors from 1.5 us after the step up (own row) | 0 | 0 | every corner | met |
| PWD at 10, 100 and 300 uA p-p (own rows) | <= 15 % UI | 2.49 %, 6.56 %, 6.80 % | ss_hot, tt, tt | met |
| Output level drift at 10, 100 and 300 uA p-p (own rows) | <= 20 mV | 0.01 mV, 0.52 mV, 0.76 mV | ss_cold, ff_hot, ff_hot | met |
| vagc settled before the gear shift at 10, 100 and 300 uA p-p (own rows) | <= 1.745 us | 5.74 us, 2.85 us, 3.19 us | ss_cold, ff_hot, ff_hot | missed; at 100 and 300 uA met at tt, ss_cold and ss_hot |
| Largest wander of the output level after ready, 10 uA to 2 mA p-p (stretch, own rows) | <= 20 mV | 15.1 mV | ss_cold, 15.5 uA, seed 64 | met |
| PWD at 2 mA p-p (stretch) | <= 15 % UI | 6.31 % | ss_cold | met |
| vagc below its ceiling at 2 mA p-p (stretch, own row) | >= 50 mV | -27.7 mV | ss_cold | missed, 25.1 mV at ss_hot |
| Power-down current with the sequencer, ff_hot (stretch) | <= 5 uA | 4.45 uA | ff_hot | met |
| Input capacitance of the core | reported | 400 fF to 409 fF | | measured |
| Detector threshold, sigma of 30 samples | reported | 12.2 mV | tt | measured |
| Errors after the step back to 5 uA p-p, to the end of steps (stretch) | reported | 222 to 230 | | measured |
| Sensitivity at BER 1e-9 (model, from .noise) | reported | -36.95 dBm | ff_hot | estimate, -38.64 dBm at best |
| Dynamic range, 1 mA p-p over the sensitivity | reported | 35.1 dB | ff_hot | estimate |
| Sequencer testbench failures | 0 | 0 | RTL | met |
| Unknown outputs after reset | 0 | 0 | RTL | met |
| Flow violations, setup slack (slow), hold slack (fast) | 0, >= 0 ns, >= 0 ns | 0, 40.0 ns, 0.126 ns | routed sequencer | met |
| Power-on reset: low below 0.6 V, release, static current | <= 100 mV, <= 1.1 V, <= 100 nA | 93.5 mV, 1.036 V, 15.0 nA | ss_cold, ss_cold, ff_hot | met |

`signoff run signoff/rx_core.toml` ends SIGNOFF PASS on the same commit: DRC
clean, LVS matched, 61,720 um2, and the core bandwidth from the photodiode
current to `tia_out` met at the four corners on the extracted netlist.

The output level at `ready` is met in the eye benches at 10, 100 and
300 uA, 1 and 2 mA p-p at every corner and at 25 and 30 uA p-p at ss_cold,
and missed in the two at 15.5 uA p-p at ss_cold (below). No eye bench makes
an error at the decision after `ready`.
During precharge the overload path acquires `vagc` at a 30 mV trip with its
whole 1:8 mirror, so from about 18 uA p-p up at ss_cold `vagc` leaves
precharge near or above the shunt's threshold. The fast gear shorts half of
the integrator's zero resistor, so the shift steps `vagc` by 0.4 of the
zero's share rather than 0.9. While the loop acquires, the holds droop
eight times faster, and the coupling runs at 0.1 us, so what the coupling
capacitors catch at the release decays before `ready`. At the lightest
regulated levels, about 13 to 17 uA p-p at ss_cold, the overload path lifts
`vagc` only part of the way during precharge, the slow gear finishes the
climb after `ready`, and for some data at the release the level at `ready`
misses the specification's 20 mV: 28.3 mV at 15.5 uA p-p with PRBS seed 16
and 22.9 mV with seed 64 (`eye15u5s16`, `eye15u5s64` in the run above,
extracted core; more levels in the runs outside CI below), with no decision error after `ready`. Those two
rows are unmet and listed in `signoff/pending`; the attempts are in the
design notes, "Output level at ready at 13 to 17 uA p-p at ss_cold,
depending on the data". The other misses that remain come from the
slow gear's trim after the shift. The threshold pair balances 6 to 12 mV
higher in the slow gear (the model bench's DC sweep), and at ff_hot the fast
gear leaves `vagc` below its final value, so `vagc` settles after the shift
at 100 and 300 uA p-p there (`agc_ready_*`), and the model, which reaches
its final value sooner, differs from the transistors in the comparison
window at ss_cold and ff_hot (`model_agreement`). At 10 uA p-p at ss_cold
`vagc` climbs from idle in the slow gear over the whole run. The attempts
are in the design notes, "Output level at ready between 15 and 35 uA p-p at
ss_cold". These rows, and the parts not built yet, are listed in
`signoff/pending`, which CI prints on every run.

### Runs outside CI

`make agc-levels` was run on the circuit of commit dabb7ca on 2026-12-25,
once with `LEVELS="15e-6 20e-6"` at the default seed 127 and once with
`LEVELS="46e-6 100e-6 300e-6" SEEDS="113 16"`, which was stopped before its
last level, 300 uA p-p with seed 16 (extracted core, other blocks
schematic). Each run starts with the light present before `en` and takes
the figures of the eye benches at the decision. No run made an error after
`ready`. The table gives the output level at `ready` from its value 3 us
later, as the wake bench takes it, and the largest wander of the pattern
mean after `ready` from the last pattern's, both in mV. The CI benches give
the same figures at 10, 25 and 30 uA p-p with seed 127, 100 uA p-p with
seed 113 and 300 uA p-p with seed 127.

| Level p-p | Seed | tt | ss_cold | ss_hot | ff_hot | tt, 1.14 V, -40 C |
|---|---|---|---|---|---|---|
| 15 uA | 127 | 2.9 / 3.9 | 18.1 / 13.4 | 1.1 / 2.6 | 0.8 / 0.4 | 12.2 / 4.6 |
| 20 uA | 127 | 2.3 / 2.0 | 10.4 / 11.6 | 4.9 / 4.7 | 5.0 / 1.8 | 6.5 / 2.4 |
| 46 uA | 113 | 1.6 / 0.3 | 8.8 / 6.1 | 15.5 / 1.0 | 7.1 / 1.6 | 8.1 / 1.8 |
| 46 uA | 16 | 1.7 / 5.6 | 4.0 / 6.9 | 14.2 / 5.3 | 10.3 / 3.1 | 6.0 / 3.9 |
| 100 uA | 113 | 1.7 / 2.2 | 6.4 / 2.7 | 12.7 / 0.4 | 9.6 / 2.0 | 7.9 / 2.0 |
| 100 uA | 16 | 16.1 / 5.6 | 4.1 / 6.7 | 7.2 / 3.7 | 13.8 / 3.7 | 1.0 / 2.8 |
| 300 uA | 113 | 14.9 / 2.5 | 6.6 / 1.5 | 4.1 / 3.3 | 12.6 / 2.3 | 3.5 / 0.6 |

The lightest regulated levels at ss_cold were run one at a time with the
deck of the `eyelevel` bench through `signoff sim`, seed 127, on the circuit
of commit e9df248, which has the precharge and gears of dabb7ca. The table
gives the output level at `ready` from its value 3 us later, in mV.

| Level p-p (uA) | 13 | 13.5 | 14 | 14.5 | 15 | 15.5 | 16 | 16.5 | 17 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 15.6 | 3.9 | 10.2 | 18.1 | 18.1 | 18.4 | 15.5 | 12.3 | 13.4 | 10.3 |

The same deck with PRBS seeds 16 and 64 was run on the circuit of commit
139711d, which is the circuit of e9df248 with the trip after the release of
dabb7ca (extracted core, other blocks schematic). With these data phases
the level at `ready` misses 20 mV from 15 to 17 uA p-p (mV):

| Level p-p (uA) | 13 | 14 | 14.5 | 15 | 15.5 | 16 | 16.5 | 17 |
|---|---|---|---|---|---|---|---|---|
| seed 16 | 11.2 | 6.9 | 18.5 | 27.0 | 28.3 | 25.9 | 24.4 | 22.5 |
| seed 64 | 13.0 | 9.5 | 18.0 | 23.6 | 22.9 | 19.3 | 16.9 | 16.5 |

The same target was run on commit 3fa0ade, with the gain control before
e9df248, at 100 uA
p-p with seed 113 at the other crossings of supply and temperature, with
`LEVEL_CORNERS` naming the corners of
`benches/outside_ci.toml` (slow transistors with slow passives and fast
transistors with fast passives). No run made an error after `ready`, and the
table gives the same two figures.

| tt, 1.26 V, -40 C | tt, 1.14 V, 85 C | tt, 1.26 V, 85 C | ss, 1.26 V, -40 C | ss, 1.26 V, 85 C | ff, 1.14 V, -40 C | ff, 1.26 V, -40 C | ff, 1.14 V, 85 C |
|---|---|---|---|---|---|---|---|
| 7.6 / 4.5 | 7.6 / 1.2 | 7.3 / 1.4 | 17.4 / 14.2 | 16.5 / 7.0 | 0.7 / 1.4 | 1.0 / 1.5 | 0.6 / 1.0 |

In the runs of dabb7ca's circuit in the first table the level at `ready`
lies within 18.1 mV of final and its wander after `ready` within 13.4 mV.
46 uA p-p with seed 127 and 300 uA p-p with seed 16 were not run on it
(`level_wander_phases` in `signoff/pending`). `make crossings` was last run on commit 56f511b on
2026-12-23, with the gain control of the release, and its table is not
repeated here. The pending row `crossing_pd_step` cites that run.

`make steps-long` was run on commit f08de8d on 2026-12-24 (extracted core,
other blocks schematic). The light steps from 5 uA to 1 mA p-p in
mid-pattern once the loop has settled and back to 5 uA p-p four patterns
later, and the run goes on 34 us after the step back. The table gives the
time from each step to the last error at the decision, and the errors after
the step back. The step up matches the CI bench `steps`. After the step back
the held peaks and `vagc` decay in the slow gear, and the signal stays below
the decision's reach until they have.

| Corner | Step up, to last error (us) | Step back, to last error (us) | Errors after the step back |
|---|---|---|---|
| tt | 0.79 | 4.56 | 352 |
| ss_cold | 1.24 | 6.81 | 514 |
| ss_hot | 0.57 | 5.60 | 421 |
| ff_hot | 0.37 | 3.20 | 246 |

## 4. Use

The project needs these tools on the path:

| Tool        | Use                                                       |
|-------------|-----------------------------------------------------------|
| signoff     | the project's sign-off, judges every row                  |
| ngspice 45  | every bench, with the kit's OSDI models                   |
| Icarus 13   | the sequencer inside the benches, through d_cosim         |
| python3     | stimulus, eye measurement and the loop-gain bench         |
| KLayout     | the core layout script, with the kit's PCells             |
| IHP SG13G2  | the process kit under `$PDK_ROOT`                         |

Two commands drive the project:

```
make          # stimulus, sequencer and core layout build, then every bench at tt
make test     # unit tests, then signoff run on each configuration in signoff/
```

`make layout` draws `build/gds/rx_core.gds` in `klayout -zz` with the kit's
PCell library. `signoff run signoff/rx_core.toml` checks the drawn core alone
(DRC, LVS and its bandwidth row), and `make layout-image` redraws
`doc/img/rx_core_layout.png` from the GDS.

`make agc-levels` runs the eye bench at 10, 46, 100 and 300 uA and 2 mA p-p
(`LEVELS`) at the four corners and at tt with 1.14 V and -40 C
(`LEVEL_CORNERS`), once for each PRBS seed in `SEEDS` (127 by default),
outside CI, to check that the gain control settles there too and that the
output level at `ready` does not depend on the bits held at the release. `make agc-threshold` runs the detector threshold bench `detthr`
at the four corners. `make crossings` runs ac, noise, func, eye1m and wake
at the four crossings of the ranges (fast and hot at 1.14 V with fast and
with slow passives, slow and cold at 1.14 V with fast passives, slow and
cold at 1.26 V with slow passives), and `make core-dc` sweeps the core's
photocurrent from 86 uA to 1.086 mA with `vagc` 60 mV below `vdd`.
`make steps-long` runs the light-step bench at the four corners with 34 us
after the step back to 5 uA p-p, long enough for `vagc` to decay. These
targets use `benches/outside_ci.toml`, which CI does not run.

Two benches of CI look where a gain control that follows the data would
fail. `cid` runs two macros on one sequencer, at 5 uA and 1 mA p-p, and once
the loop has settled sends 72 ones, one PRBS7 pattern and 72 zeros inside
PRBS7. It prints the errors at the decision inside each run and in the 40
bits after it. `steps` steps the light from 5 uA to 1 mA p-p in mid-pattern
once the loop has settled, and back after four patterns. It prints the change
of `vagc` before the step, the time from the step up to the last error, and
the errors after each step.

`make plots` draws the datasheet's plots in `doc/img` from the run folders of
the last whole `signoff run` (`PLOT_RUN=FOLDER` names another run's spec
folder), with matplotlib in its own virtual environment.
The datasheet is `doc/datasheet.rst`.

The sequencer has two benches in Icarus, both command benches without
corners that `benches/seq/run.sh` compiles and runs. `seq` drives the RTL and
the real-number model at its typical parameters and prints `failures`. It
checks every count of the sequence, `en` dropped at every count and at 60
random phases (fixed seed), a stopped clock, `en` high from power-up with the
reset pulse of the por, counts forced above the ready count, and that the
pattern mean of `out` at `ready` lies within 20 mV of its value 3 us later,
dark and at 1 mA p-p. It checks the gear output `slow` beside the other
outputs at every count and with `en` dropped at every count. `seqreset`
powers up four sequencers with `en` high, low and unknown and counts unknown
outputs after reset. The planted fault `precharge_late` releases precharge
one count late, and `gear_stuck_fast` compares the gear flag with the ready
count so that `slow` never rises; both fail `seq_bench`.
The power-on reset inside the macro is checked by `por` on supply ramps from
0 V lasting 1 us and 100 us. It holds `rst_n` below 0.1 V while `vdd` is
under 0.6 V and releases it between 0.70 V and 1.04 V. `en` may be high from
power-up, because the sequencer is cleared until the release and starts its
count there, but `ready` then rises 1.90 us after the release, possibly
before `vdd` is within its range. For a `ready` that means a settled output,
`en` must rise only once `vdd` is within 1.14 V to 1.26 V.

The bench `flow` runs the stock OpenROAD-flow-scripts in `$FLOW_HOME` on
`rtl/rx_sequencer.sv` for the ihp-sg13g2 platform, with its work folder in
the run folder. `flow/run_flow.sh` takes the flow to its final report with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 %
derate, then times the routed block at each corner alone and runs the
platform's KLayout DRC without the density rules, which hold over a whole
chip. It prints `violations` (routing DRC, antennas, slew,
capacitance, fanout, unclocked registers and layout DRC, each also on its
own line), `setup_slack_ns` at the slow corner and `hold_slack_ns` at the
fast corner. The SDC clocks the sequencer's own `clk` pin at 51.44 ns. The
macro drives that pin with the bench clock inverted, and every flip-flop
takes the same edge, so the inversion moves no check. `en` and `rst_n` are
asynchronous and are not timed. One run took 74 CPU seconds (58 user, 16
system) with `signoff sim signoff/savanna_rx.toml flow`.

`make cells`, part of `make build`, maps the sequencer to the kit's cells
with Yosys on the typical Liberty and writes
`build/rtl/rx_sequencer_cells.spice`, which `pd` simulates at transistor
level with the clock running.

### 4.1 Real-number model

`model/rx_model.sv` is a real-number model of the macro in plain
SystemVerilog for Icarus 13. It has the ports below and runs on its own
0.1 ns step, so a testbench needs no clock for it.

| Port       | Direction | Function                                        |
|------------|-----------|-------------------------------------------------|
| in_current | real in   | photocurrent into `in`, A                       |
| en_bias    | logic in  | bias enable from the sequencer                  |
| precharge  | logic in  | precharge from the sequencer                    |
| slow       | logic in  | slow gear of the gain control, from the sequencer |
| out        | real out  | voltage of `out`, V                             |
| vagc       | real out  | gain-control voltage, V                         |
| tia_out    | real out  | input-stage output, V                           |

Every parameter comes from an include file. `model/rx_model_tt.svh` is the
default, generated by the model bench at tt and committed. Another corner's
file is taken with `-DRX_MODEL_PARAMS=\"FILE\"`, and
`iverilog -g2012 -grelative-include` finds the default beside the model.

The bench `model` (`benches/model.py`) characterises the blocks at the run's
corner, writes `rx_model_params.svh` into its run folder, and compares the
model with whole-circuit transients at 10, 46, 215 and 1000 uA p-p, which it
never takes parameters from. The transients and the model start from a short
power-down with the light on, wake as the sequencer drives them (precharge
ends at count 20, the gear shifts at count 32 and `ready` rises at count 35,
read from the RTL), and are compared over the last of four patterns of
light, which starts about 0.46 us after `ready`. The core's transimpedance is taken on a grid of `vagc` and DC input
current from 0 to 2.4 mA, the core's pole pair on a coarser grid, and the
later stages (`gp`, `gn` and `out`) from a DC sweep of the pair's drive,
scaled to their gain at 10 MHz, with the coupling corner from AC in each
gear. The gain control comes from a DC sweep of the peaks against `ref` with
the integrator's input held, in each gear (which also gives the acquisition
bleed), and
from short detector runs on PRBS shaped by the core's and later stages'
poles, which fit the follower law. The release kick of the peaks comes from a
40 ns run of the release. The same run sweeps the model from
1 uA to 2 mA p-p in steps of 1 optical dB from enable
(`model_sweep.csv`: swing at `out`, errors and PWD at the limiting
amplifier's decision, `vagc`) and steps it from 5 uA to 1 mA p-p and back.
It prints the figures below.

| Figure           | Meaning                                                          |
|------------------|------------------------------------------------------------------|
| amp_error_db     | worst difference of the swing at `out` over the four levels, dB  |
| sensitivity_dbm  | average power at BER 1e-9 from the input noise of a `.noise` run |
| dynamic_range_db | 1 mA p-p over the sensitivity, optical dB                        |
| acquire_us       | settling of `vagc` within 10 % after the step up                 |
| release_us       | the same after the step down                                     |

The swing is taken between the 5th and 95th percentiles of the last pattern,
as in the eye benches. The sensitivity uses Q = 6, an extinction ratio of
11 dB and 0.9 A/W, with equal noise on ones and zeros. It is an estimate from
the integrated noise of `.noise`, not from a bit-error count.

The table gives the model bench's figures at each corner in the `.ci/run` of
commit dcc2044, with the extracted core and the other blocks from their
schematics. The model meets the 1 dB row at tt, ss_hot and ff_hot and misses
it at ss_cold, at 215 uA p-p. From 46 uA p-p up its `vagc` sits 10 to 22 mV
above the transistors' in the comparison window, because there the
transistors' slow gear is still trimming after the shift (section 3), while
the model has about reached its final value.

| Corner  | Swing at out, transistors (mV), 10 / 46 / 215 / 1000 uA | Model (mV)                    | amp_error_db | sensitivity_dbm | dynamic_range_db | acquire_us | release_us |
|---------|---------------------------------------------------------|-------------------------------|--------------|-----------------|------------------|------------|------------|
| tt      | 141.4 / 146.7 / 143.6 / 144.0                           | 147.3 / 135.4 / 133.0 / 133.6 | 0.696        | -37.77          | 35.91            | 1.23       | 21.4       |
| ss_cold | 191.7 / 132.9 / 136.7 / 202.7                           | 194.3 / 118.2 / 117.8 / 195.1 | 1.298        | -38.64          | 36.78            | 0.97       | 27.1       |
| ss_hot  | 147.1 / 154.6 / 155.1 / 153.7                           | 152.8 / 146.2 / 142.5 / 141.5 | 0.737        | -37.73          | 35.87            | 1.43       | 24.8       |
| ff_hot  | 105.8 / 148.4 / 142.8 / 139.8                           | 109.7 / 132.8 / 128.5 / 124.8 | 0.985        | -36.95          | 35.09            | 0.77       | 14.4       |

`signoff` is a tool the project needs. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list.

## 5. CPU time

The table gives the whole `.ci/run` of clean clones beside the repository,
each with an empty HOME and no other simulation on the 8-core machine, in
minutes of wall time and CPU-minutes (user and system, from `time bash
.ci/run`). The plan's budget is 200 CPU-minutes, and 170 leave room for the
622.08 Mb/s mode.

| Commit | Date | Machine | Simulations at a time | Wall (min) | CPU-min (user + sys) |
|---|---|---|---|---|---|
| 65f8fa3 | 2026-12-25 | this one | 8 | 20.2 | 146.1 (144.8 + 1.3) |
| 2313e23 | 2026-12-25 | this one | 8 | 19.6 | 142.1 (140.8 + 1.2) |
| dcc2044 | 2026-12-25 | this one | 8 | 19.5 | 141.1 (139.9 + 1.2) |
| 15a09ea | 2026-12-25 | the previous one, shared | 8 | 59.1 | 309.3 (306.4 + 2.9) |
| e9df248 | 2026-12-25 | the previous one | 8 | 29.9 | 206.0 (204.0 + 2.0) |
| 6e818bf | 2026-12-25 | the previous one | 8 | 31.4 | 230.2 (228.2 + 2.0) |
| 68c790f | 2026-12-25 | the previous one | 7 | 35.1 | 219.8 (217.7 + 2.1) |
| 65695ed | 2026-12-25 | the previous one | 8 | 27.5 | 200.3 (198.5 + 1.9) |
| b94452d | 2026-12-25 | the previous one | 8 | 27.3 | 202.5 (200.6 + 1.9) |
| d57fcce | 2026-12-25 | an earlier one | 8 | 20.0 | 145.1 (143.9 + 1.2) |
| 1ae1103 | 2026-12-25 | an earlier one | 8 | 20.1 | 147.2 |
| d723980 | 2026-12-25 | an earlier one | 8 | 23.0 | 167.3 (165.8 + 1.5) |

dcc2044 adds `eye15u5s16` and `eye15u5s64` at ss_cold to the benches of
e9df248, with the same circuit, and is the first run on this machine. It
holds the 200 and the 170 CPU-minutes. 2313e23 and 65f8fa3 change only documents and
`signoff/pending` against dcc2044, and their runs gave the same
`values.csv`. The commit after 65f8fa3 adds only its row here. e9df248 adds `eye25u` and `eye30u`
at ss_cold to the benches of 65695ed. 15a09ea has the same benches, but two `make agc-levels` runs of five
simulations each shared the machine for its first 43 minutes, so its
figures are not comparable with the others. b94452d has the circuit and benches of d723980, 1ae1103 and d57fcce, and the
same `values.csv`. 65695ed carries the cuts of section 5.2, 68c790f the same
benches with `signoff run -j 7`, which was not kept, and 6e818bf the
benches of 65695ed again, with the same `values.csv` as 68c790f. The last
run alone on the previous machine, e9df248, was 6.0 CPU-minutes over the
budget. On that machine one `eye100u` run at tt alone (`signoff sim`, extracted core), on the deck
of b94452d, took 218.6, 311.1 and
260.2 CPU-seconds within two hours of each other, and eight of them at a time
took 252.6 on average against 218.6 alone in the same hour. The machine's
own speed therefore moves a whole run by about a third, more than any cut
below. The run of dcc2044 on this machine holds both budgets, so
`ci_minutes` is no longer in `signoff/pending`. On the previous machine the
benches of e9df248 alone, two fewer than now, took 206.0. In the run of
65695ed the
run folders of the specification's benches were busy for about 197 minutes in
all (from the start and end times of each folder's command and log), of
which the model bench took about 30, `cid` 25, `eye300u` 18, `steps` 17,
`func` 16, `eye100u` 15 and the loop bench 14. The run of commit 31a0673,
before the cuts of section 5.1, took 30.6 minutes and 223.5 CPU-minutes.
The tables of sections 5.1 and 5.3 give the CPU seconds
of one run at tt, measured with `time signoff sim signoff/savanna_rx.toml
BENCH --corner tt` on the schematic, with the number of runs in CI. Runs at
the slow corners take longer, so the products add up to less than the total.

### 5.1 Cuts at commit 1676696

Every cut was measured at tt against a run of the unchanged deck on the same
day. Changed decks were first run by ngspice on copies of the run folders that
`signoff sim` wrote, with the bench's own post script, and the final decks
through `signoff sim`. Other simulations shared the 8-core machine (load
average up to 14), so a CPU figure can be off by about 20 %, and ngspice's
iteration counts were compared where a cut was small. No `.ci/run` was made.

A cut was kept only where every printed figure stayed within the tolerances
below, which were set before the first option run.

| Figure                      | Tolerance                             |
|-----------------------------|---------------------------------------|
| error counts                | unchanged                             |
| levels (mV)                 | 0.5 mV or 2 %, whichever is larger    |
| PWD                         | 0.3 points of %                       |
| eye opening                 | 1/32 UI                               |
| other figures in %          | 1 point                               |
| times                       | 20 ns (pd: 1 ns)                      |
| model agreement             | 0.2 dB                                |
| pd currents                 | idd_ua 1 %, its two shares 2 %        |

The cuts below were tried, with their effect at tt.

| Cut | Benches | CPU s at tt, before and after | Figures | Kept |
|---|---|---|---|---|
| pd: 1 ns step cap, with breakpoints that force fine steps near the clock edges, the light edges and the enable edge | pd | 814 to 547 at tt, 770 to 527 at ff_hot | idd_ua -0.10 % at tt and -0.07 % at ff_hot, shares within 0.3 %, levels and times unchanged | yes |
| pd: the same with a 2 ns cap | pd | 4 % fewer iterations than 1 ns | as 1 ns | no, too small a gain |
| pd: 1 ns cap and breakpoints every 0.5 ns for 4 ns after each clock edge only | pd | 814 to 386 | idd_seq_ua +3.2 %, idd_analog_ua -1.7 % | no |
| model: step cap of the four transistor transients 500 ps for 200 ps | model | 268 to 143 for the transients | swings within 0.5 mV, vagc within 0.6 mV | yes |
| model: the same at 300 ps | model | 268 to 179 for the transients | swings within 0.08 mV | no, 500 ps passes |
| reltol=1e-3 for 1e-4 | eye1m, func, wake, cid, steps | 199, 266, 230, 352, 236 to 138, 210, 136, 292, 224 | within tolerance | in these decks |
| reltol=1e-3 for 1e-4 | eye10u, eye2m | 171, 253 to 108, 136 | within tolerance | in these decks |
| reltol=1e-3 for 1e-4 | eye100u, eye300u, por, pd | 189, 215 to 115, 120 | eye300u PWD -0.47 points, eye100u re-centred PWD -0.36 points, por low_mv 52.9 to 43.9 mV, pd idd_seq_ua +2.1 % at ff_hot | no |
| reltol=1e-3 for 1e-4 | model transients | 436 to 312 for the bench, with the 500 ps cap | swings within 1.4 mV, amp_error_db 0.400 to 0.425 | yes |
| method=trap for gear | eye1m, func | 199, 266 to 187, 228 | within tolerance | no, small gain, and gear is the kit's known remedy for timestep too small |
| step cap 1 ns for 300 ps | eye1m, func, cid, steps | 199, 266, 352, 236 to 219, 264, 365, 201 | within tolerance | no gain |

The [spice] options line of `signoff/savanna_rx.toml` is unchanged, because
reltol=1e-3 moved figures of por, eye100u, eye300u and pd beyond the
tolerances. The decks that passed set `option reltol=1e-3` in their own
control blocks. The step cap of 500 ps and reltol 5e-4 were not run. The
model bench spends about 25 CPU-seconds at tt on its detector runs (three
copies of rx_core on PRBS), which exist only to fit the detector's follower
law, and they were left as they are. Its transistor transients run no longer
than the comparison needs. Only the 0.21 us of dark power-down before the
light starts could go, about 5 % of each transient, and it was left.

### 5.2 Cuts at commit 65695ed

Each cut was run by `signoff sim` on a copy of commit 5412133 with the
extracted core, beside a run of the unchanged deck in the same hour, against
the tolerances of section 5.1, at every corner where the bench runs
(`eye100u` and `eye300u`: four, `pd`: ff_hot, `offset`: tt with its 30
samples). The unchanged decks' figures at the other corners are those of the
`.ci/run` of b94452d. Between three and eight runs shared the machine, so a
CPU figure can be off by about a third (section 5).

| Cut | Bench | CPU s, before and after | Figures | Kept |
|---|---|---|---|---|
| reltol=5e-4 for 1e-4 | eye100u | 219 to 174 at tt | PWD at most 0.22 points lower, levels within 0.09 mV, eye opening within 1/64 UI, times and errors unchanged, at the four corners | yes |
| reltol=5e-4 for 1e-4 | eye300u | 245 to 169 at tt | re-centred PWD 0.31 points lower at tt | no |
| reltol=2e-4 for 1e-4 | eye300u | 245 to 230 at tt | PWD at most 0.11 points lower, levels within 0.03 mV, eye opening within 1/64 UI, times and errors unchanged, at the four corners | yes |
| reltol=5e-4 for 1e-4 | pd | 513 to 389 at ff_hot | idd_ua +0.45 %, idd_seq_ua +1.8 %, idd_analog_ua, levels and times unchanged | yes |
| reltol=1e-3 for 1e-4 | offset | 373 to 335 for the 30 samples | vout_dark_mv of every sample unchanged to 1 uV, vagc_dark_mv within 0.7 uV | yes |

### 5.3 CPU seconds by bench

The table gives the CPU seconds at tt of the decks before and after the cuts
of section 5.1, on the earlier machine. "Before" is the unchanged deck and
"after" the deck as committed at 1676696; `eye100u`, `eye300u`, `pd` and
`offset` changed again in section 5.2.

| Bench | Run | Runs | Before | After |
|---|---|---|---|---|
| pd | power-down with 2 mA p-p light and the sequencer in kit cells, ff_hot only | 1 | 814 (770 at ff_hot) | 547 (527 at ff_hot) |
| model | block runs, four transistor transients, model sweep and step in Icarus | 4 | 436 | 312 |
| cid | two macros, 72 ones and 72 zeros inside PRBS7 at 5 uA and 1 mA p-p | 4 | 352 | 292 |
| func | 5 uA p-p over thirteen patterns, 300 ps step | 4 | 266 | 210 |
| eye2m | 2 mA p-p eye from enable, with the ceiling copy of agc_amp | 4 | 253 | 136 |
| steps | 5 uA to 1 mA p-p and back, 12 patterns | 4 | 236 | 224 |
| wake | dark and lit wake-up with the sequencer | 4 | 230 | 136 |
| eye300u | 300 uA p-p eye from enable | 4 | 215 | 215 |
| eye1m | 1 mA p-p eye from enable | 4 | 199 | 138 |
| eye100u | 100 uA p-p eye from enable | 4 | 189 | 189 |
| eye10u | 10 uA p-p eye from enable | 4 | 171 | 108 |
| loop | loop gain over the grid, three temperatures | 12 | 134 for three | 134 for three |
| offset | 30 mismatch samples, tt only | 30 | 365 for 30 | 365 for 30 |
| detthr | detector threshold, 30 mismatch samples, tt only | 30 | 124 for 30 | 124 for 30 |
| ac, noise, cin, power, por | short runs | 17 | 24 in all | 24 in all |
| seq, seqreset, flow | Icarus and the OpenROAD flow, no ngspice | 3 | 79, 74 (release) | unchanged |

The cuts save about 2350 CPU-seconds at tt over the runs that CI makes,
and 244 in pd at ff_hot. If the slow corners save in the same
proportion, CI takes about 180 CPU-minutes. pd at all four corners
would add about 26 CPU-minutes to that.

`steps-long` (outside CI) takes about 950 CPU seconds a corner, before the
cuts. `signoff run signoff/rx_core.toml` takes 22 to 26 CPU seconds, with
DRC, LVS, the core bench at four corners and the planted fault.

## 6. Tree

| Folder    | Contents                                                  |
|-----------|-----------------------------------------------------------|
| `ip/`     | analog blocks, one subcircuit a file                      |
| `rtl/`    | sequencer                                                 |
| `layout/` | layout script of rx_core and the script of its picture    |
| `benches/`| ngspice decks, bench models and the loop-gain bench       |
| `tools/`  | PRBS7 stimulus generator and eye measurement              |
| `tests/`  | tests of the measurement code                             |
| `signoff/`| sign-off configuration, copy of the locked limits, pending|
| `doc/`    | design review and design notes                            |
