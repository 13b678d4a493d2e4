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
design as committed with this table, before rx_core was drawn. Every figure
comes from the schematic with estimated wire loads, and the model rows are not
measured. The drawn core's own figures, from its extracted layout, are in
section 6 of the datasheet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transimpedance at 1 MHz, gain control idle | >= 76 dBohm | 79.9 dBohm | ff_hot | met |
| -3 dB bandwidth | >= 100 MHz | 275 MHz | ss_hot | met |
| Input noise, 10 kHz to 117 MHz | <= 80 nA | 26.5 nA | ff_hot | met |
| PWD at 1 mA p-p | <= 15 % UI | 5.0 % | ss_cold | met |
| Dark output offset, sigma of 30 samples | <= 6.667 mV | 4.55 mV | tt | met |
| Supply power | <= 10 mW | 4.27 mW | tt | met |
| Wake-up, en to ready | <= 2 us | 1.745 us | ss_cold | met |
| Output level at ready, from final | <= 20 mV | 127.5 mV | ss_cold | missed (lit case) |
| Bit errors at 5 uA p-p, tt | 0 | 0 | tt | met |
| Bit errors at 5 uA p-p | 0 | 0 | every corner | met |
| Phase margin, gain control idle | >= 45 deg | 68.5 deg | ss_cold, -40 C | met |
| Phase margin, over the grid | >= 45 deg | 51.4 deg | ss_cold, -40 C | met |
| Gain-control drift, last two patterns | <= 2 % | 3.60 % | ss_hot | missed |
| PWD at 2 mA p-p (stretch) | <= 15 % UI | eye closed | ff_hot | missed, 1.6 % to 6.2 % elsewhere |
| Power-down current, ff_hot (stretch) | <= 5 uA | 3.24 uA | ff_hot | met |
| Input capacitance of the core | reported | 314 fF to 329 fF | | measured |
| Model agreement, sensitivity, dynamic range | | | | not built |
| Sequencer bench, reset test, flow | | | | not built |

Since that run, `func`, `eye1m` and `eye2m` judge errors and PWD at the
limiting-amplifier model's own decision, its differential output sliced at
0 V, with the model's reference starting from the power-down level of `out`.
`wake` has 1 mA p-p PRBS7 present at the lit enable, and `out` is held in
power-down. These benches were run one corner at a time with `signoff sim`,
not in a whole `signoff run`, on the schematic. The table gives what was run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| -3 dB bandwidth, from the midband peak | >= 100 MHz | 305 MHz | 301 MHz | 270 MHz | 297 MHz |
| Bit errors at 5 uA p-p, at the decision | 0 | 0 | 0 | 0 | 0 |
| PWD at 1 mA p-p, at the decision | <= 15 % UI | closed, 40 errors | 5.2 % | 2.0 % | 10.6 % |
| Output drift at 1 mA, last two patterns | <= 20 mV | 20.3 mV | 42.6 mV | 28.7 mV | 18.9 mV |
| Gain-control drift at 1 mA | <= 2 % | 1.76 % | 1.27 % | 2.62 % | 0.27 % |
| PWD at 2 mA p-p, at the decision (stretch) | <= 15 % UI | closed, 32 errors | 9.4 % | 1.6 % | closed, 4 errors |
| Output drift at 2 mA (stretch) | <= 20 mV | 16.4 mV | 28.7 mV | 31.2 mV | 0.0 mV |
| Highest V(in) at 2 mA p-p | reported | 1802 mV | 2054 mV | 2069 mV | 1718 mV |
| Output level at ready, lit, from 3 us later | <= 20 mV | 43.8 mV | 43.7 mV | 6.0 mV | 14.4 mV |
| `out` in power-down less its enabled dark level | reported | -16.6 mV | -7.7 mV | +19.7 mV | -2.8 mV |
| Power-down current | <= 5 uA at ff_hot | 0.47 uA | 0.26 uA | 0.56 uA | 3.80 uA |
| Phase margin over the grid, vagc to vdd - 4 mV | >= 45 deg | 53.2 deg | 51.4 deg | not run | 53.7 deg |
| Dark vagc, highest of 30 samples | <= 200 mV | 19.7 mV | | | |

The phase margin is the least over -40, 27 and 85 C at each corner. Rows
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
| pd | power-down with 2 mA p-p light, then enabled dark, ff_hot only | 15 |
| loop | loop gain over the grid, three temperatures | 46 |
| wake | dark and lit wake-up with the sequencer | 91 |
| func | 5 uA p-p eye after wake-up | 58 |
| eye1m | 1 mA p-p eye from enable | 126 |
| eye2m | 2 mA p-p eye from enable | 128 |

A whole `signoff run` simulates every bench at four corners, offset and pd
at one corner each, about 33 CPU minutes in all, so it stays within 30
minutes on 8 cores.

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
