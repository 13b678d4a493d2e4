# savanna-rx

savanna-rx is a transimpedance front end for a 155.52 Mb/s STM-1 fibre
receiver, built as a hard analog macro on IHP SG13G2 with sg13_lv devices,
rppd and rhigh resistors and cap_cmim capacitors. It runs from 1.14 V to
1.26 V over -40 C to 85 C. A PIN photodiode drives `in`, and `out` feeds the
input of a limiting amplifier. An automatic gain control closes an nMOS
shunt across the feedback resistor as the light grows, so one macro resolves
a few microamperes and still passes a 1 mA peak-to-peak overload with an open
eye. A small sequencer enables the bias, precharges the gain control and
raises `ready` after a fixed count of the 19.44 MHz bench clock.

## 1. Block diagram

The signal path and the gain-control loop are shown below.

```
          +---------------------- Rf (rppd) ----------------------+
          +------------- shunt nMOS (gate = vagc) ----------------+
          |                                                       |
 in o-----+--[ tia_input ]--tia_out--||--[ gain_stage ]--gp--[ sf_buffer ]--buf--[ out_driver ]--o out
 (PD)        cascode CS, pMOS load      AC    nMOS pair   |     nMOS follower       pMOS follower
                                      coupling            +--[ agc_peak ]--pk, ref--[ agc_amp ]--vagc
 ibias o--[ bias_gen ]--nbias, pbias
 en, clk o--[ rx_sequencer ]--en_bias, precharge, ready o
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
clone of commit 56f511b on 2026-12-23. The datasheet (`doc/datasheet.rst`)
gives every row at every corner from the same run. rx_core is simulated from its extracted
layout (capacitance only), and every other block from its schematic with
estimated wire loads. Errors and PWD are taken at the limiting-amplifier
model's own decision.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transimpedance at 1 MHz, gain control idle | >= 76 dBohm | 80.1 dBohm | ff_hot | met |
| -3 dB bandwidth, from the midband level | >= 100 MHz | 185 MHz | ss_hot | met |
| Input noise, 10 kHz to 117 MHz | <= 80 nA | 25.8 nA | ff_hot | met |
| PWD at 1 mA p-p | <= 15 % UI | 6.21 % | ss_cold | met |
| Dark output offset, sigma of 30 samples | <= 6.667 mV | 4.15 mV | tt | met |
| Supply power | <= 10 mW | 4.24 mW | tt | met |
| Wake-up, en to ready | <= 2 us | 1.745 us | ss_cold | met |
| Output level at ready, from final | <= 20 mV | 16.5 mV | tt (lit) | met, 1.3 to 3.6 mV elsewhere |
| Bit errors at 5 uA p-p | 0 | 0 | every corner | met |
| Phase margin, gain control idle | >= 45 deg | 81.1 deg | ss_cold, -40 C | met |
| Phase margin, over the grid | >= 45 deg | 51.3 deg | ss_cold, -40 C | met |
| Gain-control drift, last two patterns | <= 2 % | 0.041 % | ss_hot | met |
| Output level drift at 1 mA, last two patterns | <= 20 mV | 0.30 mV | ss_hot | met |
| PWD at 10, 100 and 300 uA p-p (own rows) | <= 15 % UI | 7.66 %, 8.78 %, 5.44 % | ss_hot, ss_cold, tt | met |
| Output level drift at 10, 100 and 300 uA p-p (own rows) | <= 20 mV | 2.62 mV, 1.56 mV, 0.87 mV | tt, ss_cold, ss_hot | met |
| vagc settled before ready at 10, 100 and 300 uA p-p (own rows) | <= 1.745 us | 5.30 us, 2.57 us, 2.39 us | ss_hot | missed |
| PWD at 2 mA p-p (stretch) | <= 15 % UI | eye closed | tt, ff_hot | missed, 6.23 % and 6.78 % at ss_hot and ss_cold |
| Power-down current with the sequencer, ff_hot (stretch) | <= 5 uA | 4.33 uA | ff_hot | met, 1.05 uA of it the sequencer |
| Input capacitance of the core | reported | 392 fF to 400 fF | | measured, extracted |
| Detector threshold, sigma of 30 samples | reported | 2.71 mV | tt | measured |
| vagc on a 6 dB light step, overshoot and settling | reported | 31.8 %, 1.58 us | tt | measured |
| Model amplitude against transistors, 10 uA to 1 mA | <= 1 dB | 0.92 dB | ss_cold | met, 0.29 to 0.86 dB elsewhere |
| Sensitivity at BER 1e-9 (model, from .noise) | reported | -36.95 dBm | ff_hot | estimate, -38.63 dBm at best |
| Dynamic range, 1 mA p-p over the sensitivity | reported | 35.1 dB | ff_hot | estimate |
| Sequencer testbench failures | 0 | 0 | RTL | met |
| Unknown outputs after reset | 0 | 0 | RTL | met |
| Flow violations, setup slack (slow), hold slack (fast) | 0, >= 0 ns, >= 0 ns | 0, 40.0 ns, 0.127 ns | routed sequencer | met |
| Power-on reset: low below 0.6 V, release, static current | <= 100 mV, <= 1.1 V, <= 100 nA | 93.5 mV, 1.036 V, 15.0 nA | ss_cold, ss_cold, ff_hot | met |

`signoff run signoff/rx_core.toml` ends SIGNOFF PASS on the same commit: DRC
clean, LVS matched, 42,039 um2, and the core bandwidth from the photodiode
current to `tia_out` met at the four corners on the extracted netlist.

The light-step figures need care. At 10 uA p-p the gain control has not
settled before the step (it is still 245 to 524 mV from its level one
pattern earlier), so that overshoot describes a loop still trimming. At
100 uA p-p the drift before the step is 5 to 21 mV and the step gives 4.1 %
to 31.8 % overshoot and 0.37 to 1.58 us settling, and at 1 mA p-p 0.03 % to
12.8 % and 0.25 to 0.98 us. Rows
that are not met, and parts not built yet, are listed in `signoff/pending`,
which CI prints on every run.

### Runs outside CI

`make agc-levels` was run on the committed design (56 mV overload trip) on
2026-12-23, with the light present before `en` and the decision taken at the
limiting-amplifier model (extracted core, other blocks schematic). The table
gives PWD at the decision, or the errors where the eye is closed, and the
time from `en` until `vagc` stays within 1 % of `vdd` of its final value.
`ready` rises 1.745 us after `en`.

| Level p-p | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 10 uA | 0.61 %, 3.73 us | 4.14 %, 5.25 us | 7.65 %, 5.30 us | 2.71 %, 4.50 us |
| 100 uA | 6.91 %, 1.77 us | 8.84 %, 2.44 us | 2.66 %, 2.57 us | 2.80 %, 1.44 us |
| 300 uA | 5.45 %, 1.39 us | 5.25 %, 2.16 us | 1.24 %, 2.39 us | 1.65 %, 1.39 us |
| 2 mA | 18 errors, 1.29 us | 6.78 %, 0.75 us | 6.22 %, 0.77 us | 101 errors, 0.82 us |

The eye stays open at the decision from 10 uA to 300 uA p-p at every corner,
and the move of the output level over the last two patterns is at most
2.6 mV. `vagc` settles after `ready` at 10 uA everywhere and at 100 and
300 uA at the slow corners. These three levels are now benches of CI
(`eye10u`, `eye100u`, `eye300u`), with rows of the project's own for PWD, the
output drift and the settling before `ready`; the settling rows stand in
`signoff/pending`. The 2 mA level is the stretch row `pwd_2ma`.

`make crossings` was run on the same design on 2026-12-23 (extracted core,
other blocks schematic). The table gives the figures of ac, noise, func,
eye1m and wake at each crossing.

| Crossing | Tz (dBohm) | BW (MHz) | Noise (nA) | func errors | PWD 1 mA | Lit at ready (mV) |
|---|---|---|---|---|---|---|
| ff 1.14 V 85 C, fast passives | 79.8 | 200 | 26.0 | 0 | 6.45 % | 3.50 |
| ss 1.14 V -40 C, fast passives | 82.0 | 228 | 21.3 | 47 | 7.59 % | 5.52 |
| ff 1.14 V 85 C, slow passives | 83.7 | 176 | 21.5 | 67 | 3 errors | 15.57 |
| ss 1.26 V -40 C, slow passives | 86.3 | 213 | 17.3 | 0 | 0.52 % | 12.33 |

Wake-up is 1.744 to 1.745 us at every crossing. The errors of `func` and
`eye1m` at two crossings come from the output level in power-down, which
sits 67.4 mV above and 55.1 mV below the enabled dark level there (`pd`),
while the re-centred eyes stay open. This miss is listed in
`signoff/pending` as `crossing_pd_step` and described in the design notes.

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

`make agc-levels` runs the eye bench at 10 uA, 100 uA, 300 uA and 2 mA p-p
at the four corners, outside CI, to check that the gain control settles
there too. `make agc-threshold` runs the detector threshold bench `detthr`
at the four corners. `make crossings` runs ac, noise, func, eye1m and wake
at the four crossings of the ranges (fast and hot at 1.14 V with fast and
with slow passives, slow and cold at 1.14 V with fast passives, slow and
cold at 1.26 V with slow passives), and `make core-dc` sweeps the core's
photocurrent from 86 uA to 1.086 mA with `vagc` 60 mV below `vdd`.
`make steps-long` runs the light-step bench at the four corners with 34 us
after the step back to 5 uA p-p, long enough for `vagc` to decay. These
targets use `benches/outside_ci.toml`, which CI does not run.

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
dark and at 1 mA p-p. `seqreset` powers up four sequencers with `en` high,
low and unknown and counts unknown outputs after reset. The planted fault
`precharge_late` releases precharge one count late and fails `seq_bench`.
The power-on reset inside the macro is checked by `por` on supply ramps from
0 V lasting 1 us and 100 us. It holds `rst_n` below 0.1 V while `vdd` is
under 0.6 V and releases it between 0.70 V and 1.04 V. `en` may be high from
power-up, because the sequencer is cleared until the release and starts its
count there, but `ready` then rises 1.75 us after the release, possibly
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
| out        | real out  | voltage of `out`, V                             |
| vagc       | real out  | gain-control voltage, V                         |
| tia_out    | real out  | input-stage output, V                           |

Every parameter comes from an include file. `model/rx_model_tt.svh` is the
default, generated by the model bench at tt and committed. Another corner's
file is taken with `-DRX_MODEL_PARAMS=\"FILE\"`, and
`iverilog -g2012 -grelative-include` finds the default beside the model.

The bench `model` (`benches/model.py`) characterises the blocks at the run's
corner, writes `rx_model_params.svh` into its run folder, and compares the
model with whole-circuit transients at 10, 46, 215 and 1000 uA p-p. The
transients and the model start in power-down with the light on, wake as the
sequencer drives them, and are compared over the last of eight patterns. The
follower slope of the peak detector is fitted on one more whole-circuit run,
at 100 uA p-p, so that the model regulates to the same swing. The comparison
never uses that level. The core's transimpedance is
taken on a grid of `vagc` and DC input current from 0 to 2.4 mA, the core's
pole pair on a coarser grid, the later stages from a DC sweep of the pair's
drive, and the gain control from detector runs on PRBS at `gp` with the
amplifier's first stage held at its level. The same run sweeps the model from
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

The table gives the figures of `signoff sim signoff/savanna_rx.toml model
--corner CORNER` at each corner on the committed design, with the extracted
core and the other blocks from their schematics. The `.ci/run` of commit
56f511b gave the same figures. The model meets the 1 dB row at every corner.

| Corner  | Swing at out, transistors (mV), 10 / 46 / 215 / 1000 uA | Model (mV)                | amp_error_db | sensitivity_dbm | dynamic_range_db | acquire_us | release_us |
|---------|---------------------------------------------------------|---------------------------|--------------|-----------------|------------------|------------|------------|
| tt      | 77.6 / 78.8 / 79.0 / 76.6                               | 75.1 / 78.9 / 79.0 / 76.0 | 0.287        | -37.76          | 35.90            | 0.41       | 32.05      |
| ss_cold | 72.1 / 66.1 / 83.4 / 194.3                              | 64.8 / 66.6 / 82.5 / 210.0 | 0.920        | -38.63          | 36.77            | 0.36       | 3.57       |
| ss_hot  | 84.3 / 77.9 / 79.0 / 79.0                               | 76.3 / 78.6 / 77.8 / 76.2 | 0.862        | -37.73          | 35.87            | 0.41       | 31.90      |
| ff_hot  | 70.7 / 71.4 / 69.4 / 53.7                               | 67.9 / 70.0 / 69.0 / 53.8 | 0.359        | -36.95          | 35.09            | 0.41       | 6.84       |

The release after the step back to 5 uA p-p ends in a slow trim at tt and
ss_hot, because the model's swing with `vagc` at zero is about 1 dB above the
transistors' and so it already regulates at 5 uA p-p there (datasheet,
section 7).

`signoff` is a tool the project needs. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list.

## 5. CPU time

The table gives the time of each bench in the `.ci/run` on a clean clone of
commit 56f511b on 2026-12-23, with no other simulation on the machine. Each
figure is the sum over the bench's runs of the time from a run's first to its
last file, while eight runs shared the 8 cores, so it is wall time under full
load rather than CPU time alone.

| Bench | Run | Runs | Seconds |
|---|---|---|---|
| model | block runs, five transistor transients, model sweep and step in Icarus | 4 | 4086 |
| agcstep | three macros, 6 dB light steps | 4 | 2572 |
| eye2m | 2 mA p-p eye from enable | 4 | 810 |
| wake | dark and lit wake-up with the sequencer | 4 | 771 |
| eye1m | 1 mA p-p eye from enable | 4 | 763 |
| pd | power-down with 2 mA p-p light and the sequencer in kit cells, then enabled dark, ff_hot only | 1 | 755 |
| eye100u, eye300u, eye10u | 100, 300 and 10 uA p-p eyes from enable | 12 | 1846 |
| loop | loop gain over the grid, three temperatures | 12 | 637 |
| func | 5 uA p-p eye after wake-up | 4 | 367 |
| offset | 30 mismatch samples, tt only | 30 | 337 |
| detthr | detector threshold, 30 mismatch samples, tt only | 30 | 84 |
| seq | sequencer and model in Icarus, no corners | 1 | 79 |
| flow | OpenROAD flow of the sequencer, timing, DRC, no corners | 1 | 68 |
| ac, noise, cin, power, por, seqreset | short runs | 18 | 33 |
| faults | pair_load_wide and coupling_bias_short rerun ac at four corners, precharge_late reruns seq | 3 | 66 (wall, after the spec group) |

The spec group took 28.8 minutes and the whole `.ci/run` 30.5 minutes, so it
missed the 30-minute aim by half a minute. The next `.ci/run`, on a clean clone
of commit 2238a7a (the same benches, figures and decks), took 26.4 minutes
with a spec group of 24.9 minutes, every bench about 12 % faster on the same
machine. The aim is therefore not held with margin, and the item stands in
`signoff/pending` as `ci_minutes`. pd holds its step to 0.1 ns for the kit
cells' clock edges.

`signoff run signoff/rx_core.toml` takes 22 to 26 CPU seconds, with DRC, LVS, the
core bench at four corners and the planted fault.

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
