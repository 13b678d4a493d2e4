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
ff_hot) of `signoff run signoff/savanna_rx.toml`, run on 2026-12-23 on the
design as committed with this table. rx_core is simulated from its extracted
layout (capacitance only), and every other block from its schematic with
estimated wire loads. Errors and PWD are taken at the limiting-amplifier
model's own decision.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transimpedance at 1 MHz, gain control idle | >= 76 dBohm | 80.1 dBohm | ff_hot | met |
| -3 dB bandwidth, from the midband level | >= 100 MHz | 185 MHz | ss_hot | met |
| Input noise, 10 kHz to 117 MHz | <= 80 nA | 25.8 nA | ff_hot | met |
| PWD at 1 mA p-p | <= 15 % UI | 6.24 % | ss_cold | met |
| Dark output offset, sigma of 30 samples | <= 6.667 mV | 4.15 mV | tt | met |
| Supply power | <= 10 mW | 4.24 mW | tt | met |
| Wake-up, en to ready | <= 2 us | 1.745 us | ss_cold | met |
| Output level at ready, from final | <= 20 mV | 20.1 mV | tt (lit) | missed, 2.2 to 5.1 mV elsewhere |
| Bit errors at 5 uA p-p | 0 | 0 | every corner | met |
| Phase margin, gain control idle | >= 45 deg | 81.1 deg | ss_cold, -40 C | met |
| Phase margin, over the grid | >= 45 deg | 51.3 deg | ss_cold, -40 C | met |
| Gain-control drift, last two patterns | <= 2 % | 0.086 % | ss_hot | met |
| Output level drift at 1 mA, last two patterns | <= 20 mV | 0.51 mV | ss_hot | met |
| PWD at 2 mA p-p (stretch) | <= 15 % UI | eye closed | tt, ff_hot | missed, 5.98 % and 6.76 % at ss_hot and ss_cold |
| Power-down current, ff_hot (stretch) | <= 5 uA | 3.28 uA | ff_hot | met |
| Input capacitance of the core | reported | 392 fF to 400 fF | | measured, extracted |
| Detector threshold, sigma of 30 samples | reported | 2.71 mV | tt | measured |
| vagc on a 6 dB light step, overshoot and settling | reported | 44 %, 2.29 us | | measured |
| Model agreement, sensitivity, dynamic range | | | | not built |
| Sequencer bench, reset test, flow | | | | not built |

`signoff run signoff/rx_core.toml` ends SIGNOFF PASS on the same commit: DRC
clean, LVS matched, 42,039 um2, and the core bandwidth from the photodiode
current to `tia_out` met at the four corners on the extracted netlist.

The light-step figures need care. At 10 uA and 100 uA p-p the gain control
has not settled before the step (it is still 216 to 524 mV from its level
one pattern earlier), so those overshoots describe a loop still trimming.
At 1 mA p-p the step gives 9.8 % overshoot and 0.25 us settling at tt. Rows
that are not met, and parts not built yet, are listed in `signoff/pending`,
which CI prints on every run.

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
photocurrent from 86 uA to 1.086 mA with `vagc` 60 mV below `vdd`. These
targets use `benches/outside_ci.toml`, which CI does not run.

`make plots` draws the datasheet's plots in `doc/img` from the wave files of
the last whole `signoff run`, with matplotlib in its own virtual environment.
The datasheet is `doc/datasheet.rst`.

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

`signoff` is a tool the project needs. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list.

## 5. CPU time

The CPU time of each bench at one corner was measured with
`/usr/bin/time` around `signoff sim signoff/savanna_rx.toml BENCH --corner tt`,
user and system time of the run and its simulator together.

| Bench | Run | CPU s |
|---|---|---|
| ac | AC, gain control idle | 2 |
| noise | noise, 10 kHz to 117 MHz | 2 |
| cin | input capacitance | 2 |
| offset | 30 mismatch samples, tt only | 133 |
| power | transient supply current | 4 |
| pd | power-down with 2 mA p-p light and the sequencer in kit cells, then enabled dark, ff_hot only | 763 |
| loop | loop gain over the grid, three temperatures | 46 |
| wake | dark and lit wake-up with the sequencer | 91 |
| func | 5 uA p-p eye after wake-up | 58 |
| eye1m | 1 mA p-p eye from enable | 126 |
| eye2m | 2 mA p-p eye from enable | 128 |
| agcstep | three macros, 6 dB light steps | 330 |
| detthr | detector threshold, 30 mismatch samples, tt only | 43 |
| flow | OpenROAD flow of the sequencer, timing, DRC, no corners | 74 |

These per-bench times were taken on the first cut; agcstep and detthr on
the committed design. pd (at ff_hot) and flow were timed with the
synthesised sequencer, and pd holds its step to 0.1 ns for the kit cells'
clock edges. A whole `signoff run signoff/savanna_rx.toml` on the
committed design, with the planted fault, took 22 minutes of wall time and
112 CPU minutes on 8 cores, so it stays within 30 minutes there. The
bandwidth and noise benches now simulate the extracted core.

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
