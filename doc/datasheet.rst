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

Every figure in this datasheet comes from the schematic with estimated wire
loads, in the whole run ``signoff run signoff/savanna_rx.toml`` of 2026-12-23
on the committed design. No block is drawn yet, so no figure comes from an
extracted layout.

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

6. Misses
=========

The rows below are not met and stand in ``signoff/pending``:

- Output level at ``ready`` with light present at enable: 127.5 mV at
  ss_cold, 56.0 mV at ss_hot and 55.1 mV at tt, against 20 mV.
- Gain-control drift at 1 mA: 3.60 % at ss_hot, against 2 %.
- PWD at 2 mA p-p (stretch): the eye is closed at ff_hot, with 25 errors.
- The model rows, the sequencer's testbench, reset test and flow rows have
  no bench yet.
