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
stage, the shunt and the peak detector, and is the part to be drawn.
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
ff_hot) of `signoff run signoff/savanna_rx.toml`. Every figure comes from the
schematic with estimated wire loads. No block is drawn yet, so no figure comes
from an extracted layout, and the model rows are not measured.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints on every run.

## 4. Use

The project needs these tools on the path:

| Tool        | Use                                                       |
|-------------|-----------------------------------------------------------|
| signoff     | the project's sign-off, judges every row                  |
| ngspice 45  | every bench, with the kit's OSDI models                   |
| Icarus 13   | the sequencer inside the benches, through d_cosim         |
| python3     | stimulus, eye measurement and the loop-gain bench         |
| IHP SG13G2  | the process kit under `$PDK_ROOT`                         |

Two commands drive the project:

```
make          # stimulus and sequencer build, then every bench at tt
make test     # unit tests, then signoff run on each configuration in signoff/
```

`signoff` is a tool the project needs. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list.

## 5. CPU time

The CPU time of each bench at one corner was measured with
`signoff sim signoff/savanna_rx.toml BENCH --corner tt` on one core.

CPU_TABLE

## 6. Tree

| Folder    | Contents                                                  |
|-----------|-----------------------------------------------------------|
| `ip/`     | analog blocks, one subcircuit a file                      |
| `rtl/`    | sequencer                                                 |
| `benches/`| ngspice decks, bench models and the loop-gain bench       |
| `tools/`  | PRBS7 stimulus generator and eye measurement              |
| `tests/`  | tests of the measurement code                             |
| `signoff/`| sign-off configuration, copy of the locked limits, pending|
| `doc/`    | design review and design notes                            |
