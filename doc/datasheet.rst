=====================
savanna-rx datasheet
=====================

1. Description
==============

savanna-rx is a shunt-feedback transimpedance front end for 155.52 Mb/s STM-1
fibre receivers on IHP SG13G2. A cascode common-source input stage with an
rppd feedback resistor of 7.5 kohm drives an AC-coupled nMOS pair, an nMOS
follower and a pMOS output follower. An automatic gain control closes an nMOS
shunt across the feedback resistor as the signal grows, and a DC overload
path closes it whenever the input stage leaves its linear range. A sequencer
clocked at 19.44 MHz powers the macro up and raises ``ready`` after 32 clocks.

Every figure in sections 3 to 5 comes from the schematic with estimated wire
loads, in the whole run ``signoff run signoff/savanna_rx.toml`` of 2026-12-23
on the first cut, before the gain control was redesigned and before rx_core
was drawn, so they describe that first cut. The figures of the committed
design, with the gain control that acquires during precharge and the
extracted core, are in section 3 of the README, from a whole run on the
same day. Section 6 gives the drawn core and its figures from the extracted
layout.

The eye figures of that run were taken on ``out`` re-centred on each
waveform. The benches now judge at the limiting-amplifier model's own
decision and hold ``out`` in power-down. The README gives their figures from
runs of one bench at one corner, which are not yet in this datasheet.

2. Operating conditions
=======================

The macro is specified over the conditions below.

=========================  ====================================================
Condition                  Value
=========================  ====================================================
Supply ``vdd``             1.14 V to 1.26 V
Temperature                -40 C to 85 C
Bias current ``ibias``     50 uA sourced into the pin from its own supply
Photodiode                 0.6 pF, 0.9 A/W, cathode on its own supply
Input signal               NRZ PRBS7, 11 dB extinction, 1 ns edges (10 to 90 %)
Load on ``out``            limiting-amplifier input pair with 50 fF of wiring
Clock ``clk``              19.44 MHz
=========================  ====================================================

3. Electrical characteristics
=============================

The table lists each figure at the four corners. tt is 1.20 V and 27 C,
ss_cold 1.14 V and -40 C with slow passives, ss_hot 1.14 V and 85 C with slow
passives, and ff_hot 1.26 V and 85 C with fast passives.

=======================================  ==========  ======  =======  ======  ======
Figure                                   Limit       tt      ss_cold  ss_hot  ff_hot
=======================================  ==========  ======  =======  ======  ======
Transimpedance at 1 MHz (dBohm)          >= 76       83.0    86.2     83.5    79.9
-3 dB bandwidth (MHz)                    >= 100      314     304      275     324
Input noise, 10 kHz to 117 MHz (nA)      <= 80       21.3    17.4     21.6    26.5
PWD at 1 mA p-p (% UI)                   <= 15       0.7     5.0      4.5     4.8
PWD at 2 mA p-p (% UI, stretch)          <= 15       2.9     6.2      1.6     closed
Bit errors at 5 uA p-p, last pattern     0           0       0        0       0
Wake-up, ``en`` to ``ready`` (us)        <= 2.0      1.745   1.745    1.745   1.744
Output level at ``ready`` (mV)           <= 20       55.1    127.5    56.0    5.5
Gain-control drift at 1 mA (% VDD)       <= 2        1.66    0.94     3.60    0.16
Input capacitance of the core (fF)       reported    325     326      314     329
=======================================  ==========  ======  =======  ======  ======

The phase margin of the input-stage loop was run at -40 C, 27 C and 85 C at
each corner. With the gain control idle it lies between 68.5 and 74.7
degrees. Over the grid of nine ``vagc`` values and five DC input currents
from 0 to 1.2 mA the least margin is 51.4 degrees, at ss_cold and -40 C
(limit 45 degrees).

The figures below are taken at one corner only.

=======================================  ==========  ===========================
Figure                                   Limit       Value
=======================================  ==========  ===========================
Supply power, enabled, tt                <= 10 mW    4.27 mW
Dark output offset, sigma of 30 samples  <= 6.67 mV  4.55 mV (13.7 mV at 3 sigma)
Power-down current, ff_hot (stretch)     <= 5 uA     3.24 uA
=======================================  ==========  ===========================

The output level at ``ready`` is the worse of two enables. In the dark it is
within 0.05 mV at every corner. With 0.586 mA of light present at enable, the
mean of 1 mA p-p, it misses the 20 mV limit at tt, ss_cold and ss_hot.

4. Power-up sequence
====================

The sequencer counts clocks after a two-flop synchroniser on ``en``. A low
``en`` clears it at once and holds the macro in power-down, with ``in``
clamped to ``vss``.

=====  ===========  ===========  =======  ==========================================
Count  ``en_bias``  precharge    ready    Analog state
=====  ===========  ===========  =======  ==========================================
0      1            1            0        bias on, coupling shorted, ``vagc`` held
8      1            0            0        gain control and overload path released
32     1            0            1        output level settled in the dark
=====  ===========  ===========  =======  ==========================================

5. Gain control
===============

The gain control compares the peak of ``gp`` with its mean. The threshold
sits between 24.1 and 27.1 mV at ``pk - ref`` over the corners, from a DC
sweep of the amplifier alone with ``pk``, ``ref`` and ``tia_out`` at the
levels of a dark operating point of the macro, 162 mV (ss_cold) to 599 mV
(ff_hot) at ``ref`` (``make agc-threshold``, schematic). It is crossed near 10 uA p-p, so the 5 uA
function rows run with the gain control idle. At 1 mA p-p the swing at ``out``
is regulated to 117 mV p-p at tt and 143 to 214 mV p-p at the other corners.

The plot below shows ``vagc`` with 1 mA p-p present before ``en`` rises. The
overload path lifts ``vagc`` as soon as precharge ends, the loop hunts for
about 0.8 us while the acquisition bleed is on, and the level then settles
within 3 to 5 us.

.. image:: img/vagc_1ma.png

The eye at ``out`` over the last pattern at 1 mA p-p and at 5 uA p-p is shown
below, at the four corners.

.. image:: img/eye_1ma.png

.. image:: img/eye_5ua.png

The plots are drawn by ``make plots`` (``tools/plot_curves.py``) from the
wave files of the same run.

6. Drawn core
=============

6.1 Floorplan
-------------

rx_core is drawn by ``layout/rx_core.py``, a KLayout script that places the
kit's PCells from two device tables, one for the input stage and one for the
peak detector. ``make layout`` runs it and writes ``build/gds/rx_core.gds``.
The cell is about 305 um by 105 um.

The transistors and the two short resistors (Rls and Roff) stand in one row
along the bottom edge, in four sections: input-stage nMOS, input-stage pMOS,
detector pMOS and detector nMOS. Each pMOS section has its own n-well. Above
the row runs a channel of Metal4 tracks, one for each net, with ``vss`` and
``vdd`` 1.5 um wide and ``in`` placed between ``vss`` and ``en_bias``. The
long resistors (Rf, RL, Rcb and Rcm) and the seven MIM capacitors stand in a
second row above the channel. Every terminal reaches its track by a vertical
stub, on Metal3 from the transistor row and on Metal5 from the upper row, so
wires of different nets never run on the same layer where they cross.

Every multi-finger device is one PCell with the schematic's ng. Fingers of
2 um and more are joined by Metal2 bars over the active, drains at the top end
and sources at the bottom end, which keeps drain and source metal from running
side by side beyond the fingers. Narrower fingers are joined by bars above the
device. The gates of each device are joined by a poly bar below its fingers.
A p+ tie ring on ``vss`` closes every nMOS section, and an n+ ring on ``vdd``
inside the well closes every pMOS section. Each ring is connected to its rail
at both ends of the section and again between devices after every 15 um or
so. Rf is drawn straight at its schematic length of 57.8 um.

.. image:: img/rx_core_layout.png

The picture is generated from the GDS by ``make layout-image``
(``layout/rx_core_image.py``), with implant and marker layers hidden.

6.2 Matching
------------

The follower stacks of the peak detector are placed in the order XMpk1,
XMrf1, XMrf2, XMpk2 between two dummies of 2u/1u, so the level shifts of
``pk`` and ``ref`` share one centroid. The bleed sinks XMbpk and XMbrf are
one device each in the schematic, so they stand side by side between two
dummies of 0.3u/10u. A common-centroid pair of sinks needs each sink split in
two in the detector's schematic. Every dummy has its gate, drain and source on
``vss``, so LVS drops it.

6.3 Ports
---------

Every port is a Metal4 label at the left end of its track. The ports are
those of the schematic, in this order:

==========  ==============================  ================
Port        Function                        Track width (um)
==========  ==============================  ================
in          photodiode input                0.3
tia_out     input stage output              0.3
vagc        gain-control voltage            0.3
gp          gain stage output, detector in  0.3
pk          peak follower output            0.3
ref         reference follower output       0.3
en_bias     bias enable                     0.3
precharge   detector precharge              0.3
pbias       pMOS bias                       0.3
nbias       nMOS bias                       0.3
vdd         supply                          1.5
vss         ground and substrate            1.5
==========  ==============================  ================

6.4 Verification
----------------

The core is checked by ``signoff run signoff/rx_core.toml``. The tables of
this section and the next were taken on the first drawing, which held the
first-cut detector with stacked followers. The detector was then redrawn
with its split followers placed ABBA, and the same run on the committed
script ends SIGNOFF PASS (DRC clean, LVS matched, core bandwidth met at the
four corners, the planted fault caught) with an area of 42,039 um2 (396 by
106 um). Its other figures were not copied into these tables.

================================  ==============================================
Check                             Result
================================  ==============================================
DRC, kit deck                     no errors
LVS, Magic and netgen             matched, 36 nets
Area                              32,620 um2
Extracted wiring                  921.8 fF
Core bandwidth at four corners    met, 224.6 MHz at worst (ss_hot), limit 100 MHz
Planted fault rcb_drawn_short     caught, 53.1 to 87.2 MHz at the four corners
================================  ==============================================

The planted fault draws Rcb at 4.8 um for 48 um. LVS still matches, because
resistor bodies are not compared, and the low cascode bias then takes the
core bandwidth below its limit. ``signoff run signoff/rx_core.toml --only
faults`` runs it in about 12 CPU seconds.

6.5 Extracted figures
---------------------

The table compares the extracted core with the schematic, bench by bench.
Each figure comes from ``signoff sim CONFIG BENCH --corner CORNER``, with
``--schematic`` for the schematic column. The schematic column is taken
without the 15 fF estimate on ``in`` that the schematic carried before the
drawing. The other blocks are schematics in both columns.

===================================  =======  =========  =========
Figure (bench, configuration)        Corner   Schematic  Extracted
===================================  =======  =========  =========
Core bandwidth, MHz (core, rx_core)  tt       341.5      255.7
Core bandwidth, MHz (core, rx_core)  ss_cold  331.8      251.4
Core bandwidth, MHz (core, rx_core)  ss_hot   300.8      224.6
Core bandwidth, MHz (core, rx_core)  ff_hot   333.7      251.1
Transimpedance, dBohm (ac)           tt       83.0       83.0
Transimpedance, dBohm (ac)           ff_hot   79.9       79.9
Bandwidth, MHz (ac)                  tt       318.6      222.0
Bandwidth, MHz (ac)                  ff_hot   328.1      239.1
Input noise, nA (noise)              tt       21.2       20.8
Input noise, nA (noise)              ff_hot   26.4       26.0
Input capacitance, fF (cin)          tt       310.4      386.8
Input capacitance, fF (cin)          ff_hot   313.9      387.1
===================================  =======  =========  =========

The longer benches were run at tt only on the extracted core, each with
``signoff sim signoff/savanna_rx.toml BENCH --corner tt``. Their schematic
column is the whole run of sections 3 and 4, which still carried the 15 fF
estimate on ``in``, and the pd figure was run with ``--schematic`` at tt.

========================================  =========  =========
Figure at tt (bench)                      Schematic  Extracted
========================================  =========  =========
Phase margin, gain control idle (loop)    69.0 deg   80.9 deg
Phase margin, over the grid (loop)        52.9 deg   53.0 deg
Dark offset, sigma of 30 (offset)         4.55 mV    5.23 mV
Supply power (power)                      4.27 mW    4.27 mW
Power-down current (pd)                   0.103 uA   0.103 uA
Bit errors at 5 uA p-p (func)             0          0
Wake-up, ``en`` to ``ready`` (wake)       1.745 us   1.745 us
Output level at ``ready`` (wake)          55.1 mV    55.1 mV
PWD at 1 mA p-p (eye1m)                   0.7 %      0.85 %
Gain-control drift at 1 mA (eye1m)        1.66 %     1.73 %
PWD at 2 mA p-p (eye2m)                   2.9 %      3.03 %
========================================  =========  =========

The phase margins are the least over -40 C, 27 C and 85 C, and the
schematic margins come from ``signoff sim signoff/savanna_rx.toml loop
--corner tt --schematic``.

The bandwidth falls mostly because of capacitance across Rf. The extracted
netlist holds 23.5 fF between ``in`` and ``tia_out``. Re-extracting copies of
the layout with one device's ``tia_out`` terminal moved to ``in`` puts about
18.8 fF of it in the side-by-side drain and source strips of the 32 fingers of
XMshunt, 2.3 fF in XMcl and 2.2 fF at the ends of Rf. A 27 fF capacitor across
Rf in the schematic gives 256 MHz in the core bench at tt, against 341 MHz
without it. The strips belong to the kit's PCell, and their facing length is
the shunt's total width whatever the finger count, so only a narrower shunt
would lower the figure.

6.6 Redrawing the detector
--------------------------

The detector's devices are the table ``DETECTOR`` in ``layout/rx_core.py``,
one row for each device of ``agc_peak.spice`` (name, kind, w, l, ng and nets).
``DETECTOR_MATCHED`` names the matched groups, which open the detector's nMOS
section, each in its own order between dummies of its first device's size.
The other devices follow in the order of the table, and ``DETECTOR_TRACKS``
orders the detector's tracks. A net
missing from that list still gets a track, above the others. MOS nets are
drain, gate and source, resistor nets its two ends, and capacitor nets the
top plate first. After an edit, ``make layout`` and ``signoff run
signoff/rx_core.toml`` check the new drawing.

7. Misses
=========

The rows below are not met and stand in ``signoff/pending``:

- Output level at ``ready`` with light present at enable: 127.5 mV at
  ss_cold, 56.0 mV at ss_hot and 55.1 mV at tt, against 20 mV.
- Gain-control drift at 1 mA: 3.60 % at ss_hot, against 2 %.
- PWD at 2 mA p-p (stretch): the eye is closed at ff_hot, with 25 errors.
- The model rows, the sequencer's testbench, reset test and flow rows have
  no bench yet.
