=====================
savanna-rx datasheet
=====================

1. Description
==============

savanna-rx is a shunt-feedback transimpedance front end for 155.52 Mb/s
STM-1 fibre receivers, a hard macro on IHP SG13G2 (sg13_lv devices, rppd and
rhigh resistors, cap_cmim capacitors). A cascode common-source input stage
with a 7.5 kohm rppd feedback resistor drives an AC-coupled nMOS pair, an nMOS
follower and a pMOS output follower into the input of a limiting amplifier.
An automatic gain control closes an nMOS shunt across the feedback resistor
as the light grows, so one macro resolves a PIN photodiode current of a few
microamperes and passes a 1 mA peak-to-peak overload with an open eye. A
sequencer clocked at 19.44 MHz powers the macro up, shifts the gain control
into its slow gear after 32 clocks and raises ``ready`` after 35, and a
power-on reset clears the sequencer while ``vdd`` rises.

Every figure of this datasheet names its source. Transistor figures come
from the whole run named in section 4, in which rx_core is simulated from its
extracted layout (capacitance only) and every other block from its schematic
with estimated wire loads. Model figures come from the real-number model,
whose parameters the same run takes from block simulations at each corner.

2. Block diagram and ports
==========================

The signal path and the gain-control loop are shown below.

::

            +---------------------- Rf (rppd) ----------------------+
            +------------- shunt nMOS (gate = vagc) ----------------+
            |                                                       |
   in o-----+--[ tia_input ]--tia_out--||--[ gain_stage ]--gp--[ sf_buffer ]--buf--[ out_driver ]--o out
   (PD)                                 AC                |
                                                          +--[ agc_peak ]--pk, ref--[ agc_amp ]--vagc
   ibias o--[ bias_gen ]--nbias, pbias
   en, clk o--[ rx_sequencer ]--en_bias, precharge, ready o
   vdd ------[ por ]--rst_n--> rx_sequencer

The macro has the ports below. Digital levels are 1.2 V CMOS on ``vdd``.

==========  ===========  ======================================================
Port        Direction    Function
==========  ===========  ======================================================
vdd         supply       1.14 V to 1.26 V
vss         ground       substrate and return
in          analog in    photodiode anode, photocurrent flows into the pin
out         analog out   single-ended data output to the limiting amplifier
ibias       analog in    50 uA reference current sourced into the pin
en          digital in   enable, low for power-down, clears the sequencer
clk         digital in   19.44 MHz clock
ready       digital out  high once the output DC level has settled
==========  ===========  ======================================================

3. Operating conditions
=======================

The macro is specified over the conditions below.

=========================  ====================================================
Condition                  Value
=========================  ====================================================
Supply ``vdd``             1.14 V to 1.26 V
Temperature                -40 C to 85 C
Bias current ``ibias``     50 uA sourced into the pin from its own supply
Photodiode                 0.6 pF, 0.9 A/W, cathode on its own supply
Input signal               NRZ PRBS7 at 155.52 Mb/s, 11 dB extinction
Load on ``out``            limiting-amplifier input pair with 50 fF of wiring
                           and a 4 us reference
Clock ``clk``              19.44 MHz
``en`` at power-up         may be high; ``ready`` has its meaning only once
                           ``en`` rises with ``vdd`` inside its range
=========================  ====================================================

The corners of the tables are tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C, slow
passives), ss_hot (1.14 V, 85 C, slow passives) and ff_hot (1.26 V, 85 C, fast
passives).

4. Electrical characteristics
=============================

The table below gives every row of the specification and the project's own
rows, with the worst value at each corner over temperatures and mismatch
samples. Errors and PWD are taken at the limiting-amplifier model's own
decision, its differential output sliced at 0 V. Rows with one corner are
specified at that corner only. The figures come from the whole run that
``.ci/run`` made on a clean clone of commit dcc2044 on 2026-12-25 (``signoff
run signoff/savanna_rx.toml``).

.. include:: electrical_table.rst

The input noise is integrated from ``.noise`` from 10 kHz to 117 MHz. The
sensitivity is an estimate from that noise with Q = 6 for a BER of 1e-9, an
11 dB extinction ratio and 0.9 A/W, since ngspice has no noise in transient.
The dynamic range is the 1 mA p-p overload over the sensitivity, in optical
dB.

5. Power-up sequence
====================

The sequencer synchronises ``en`` with two flip-flops and counts clocks. A low
``en`` or a low ``rst_n`` from the power-on reset clears every flip-flop at
once and holds the macro in power-down, with ``in`` clamped to ``vss``. The
clock reaches the flip-flops through the kit's clock gate (sg13g2_slgcp_1),
enabled by ``en`` and ``rst_n``, so the flip-flops draw no clock power in
power-down. The count stops at 35 and never wraps. The table gives the
sequence in counts of the 51.44 ns clock after the synchroniser, with the
time from ``en`` at which each output changes.

=====  =========  ===========  ===========  ======  =======  ==================================
Count  Time (us)  ``en_bias``  precharge    slow    ready    Analog state
=====  =========  ===========  ===========  ======  =======  ==================================
0      0.099      1            1            0       0        bias on, coupling shorted, holds
                                                             at their working point, ``vagc``
                                                             acquiring through the overload
                                                             path at its 30 mV trip, threshold
                                                             pair at a tenth
20     1.128      1            0            0       0        coupling released at 0.1 us,
                                                             peaks kicked near the threshold,
                                                             overload trip raised to about
                                                             190 mV, peak loop trims in the
                                                             fast gear with the acquisition
                                                             bleed
32     1.745      1            0            1       0        peak loop ten times slower, fast
                                                             release and acquisition bleed
                                                             off, coupling at 0.5 us, whole
                                                             zero resistor
35     1.899      1            0            1       1        output level settled
=====  =========  ===========  ===========  ======  =======  ==================================

The precharge lasts 20 counts because the overload path needs up to 0.5 us
to acquire ``vagc`` at the slow corners. The fast gear then has 12 counts
(0.62 us) to trim, and the shift comes three counts before ``ready``, so the
small step of the shift itself has passed when ``ready`` rises. ``ready``
rises 1.899 us after ``en``. At the lightest levels that the gain control
regulates the overload path lifts ``vagc`` only part of the way to the
shunt's threshold during precharge, and the slow gear finishes the climb
after ``ready``. At ss_cold this holds from about 13 to 17 uA p-p, where
the output level at ``ready`` misses the specification's 20 mV for some data
at the release: 28.3 mV at 15.5 uA p-p with PRBS seed 16 and 22.9 mV with
seed 64 (``eye15u5s16`` and ``eye15u5s64`` in the run of section 4,
extracted core), and up to 27.0 mV at 15 uA p-p and 22.5 mV at 17 uA p-p
with seed 16 (``eyelevel`` deck of ``benches/outside_ci.toml`` on commit
139711d, which has the same circuit, extracted core). The rows stand in
``signoff/pending``. No such run made a decision error after ``ready``.
The power-on reset holds ``rst_n`` low
while ``vdd`` rises and releases it between 0.70 V and 1.04 V over the
corners, on ramps of 1 us and 100 us (``por`` bench, schematic). It draws no
static current once released. ``en`` may be high from power-up, because the
sequencer starts its count at the release, but ``ready`` then rises before
``vdd`` may be inside its range. For a ``ready`` that means a settled output,
``en`` must rise once ``vdd`` is within 1.14 V to 1.26 V.

The plot below shows the lit wake-up at the four corners, with 1 mA p-p
PRBS7 present before ``en`` rises: the envelope of ``out`` with its mean over
the preceding pattern, then ``vagc`` and ``ready``.

.. image:: img/wake_lit.png

6. Gain control
===============

The gain control holds the peak of ``gp`` and the peak of ``gn`` against a
follower on their common mode. The mean of the two peaks over the reference
is half the differential amplitude, which neither the density of ones nor an
offset held by the coupling capacitors moves. A threshold pair integrates
the excess of that mean over about 40 mV onto ``vagc``, which drives the
shunt across Rf. An overload path senses the low-passed drop across the
feedback (``in`` less ``tia_out``) and feeds its rectified excess into the
same integrator. During precharge the overload path acquires ``vagc`` at a
30 mV trip while the coupling of the gain stage is still shorted, and there
the threshold pair runs at a tenth and the drop's low-pass at about 40 ns.
The trip lies below the regulated drop at the middle and high levels, so
there ``vagc`` leaves precharge above its final value and the fast gear
trims it down. At the lightest regulated levels the path lifts ``vagc`` only
part of the way to the shunt's threshold (to about 0.75 V against a final
1.0 V at 15 uA p-p at ss_cold), and the slow gear finishes the climb after
``ready``. From the release on the trip is about 190 mV,
above the regulated drop, and the peak loop alone trims ``vagc``.

The peak loop works in two gears. In the fast gear, from the release to
count 32, the threshold pair's whole current reaches the integrator, and half
of the integrator's zero resistor is shorted, so the step of ``vagc`` at the
shift, where the current falls to a tenth, is 0.4 of the zero's share
rather than 0.9. Each
hold is then bled by about 0.8 uA, eight times its regulation bleed, so the
held peaks droop at about 0.37 V/us at tt (the model bench's hold runs in
the run of section 4) and follow the swing down as ``vagc``
rises, and the gain stage's coupling high-pass is about 0.1 us, so the offset
that the coupling capacitors catch at the release decays before ``ready``.
In the slow gear a tenth of the pair's current reaches the integrator, so the
loop's bandwidth falls by ten, the holds droop at about 50 mV/us, the
coupling is back at 0.5 us for long runs, and the fast release of the
detector is off. The pair's balance lies 6 to 12 mV higher in
the slow gear than in the fast gear (the model bench's DC sweep of
``agc_amp`` with ``stage1`` held, in the run of section 4), so the slow gear
trims ``vagc`` after the shift at the middle levels; the design notes give
the attempts to even it. The overload path pulls with its full 40 uA in
precharge and in both gears, so a strong step of light is still met at
8 V/us. After a step down the held peaks decay at
the followers' bleed, about 50 mV/us, and the slow gear lowers ``vagc``
over several microseconds.

The table below gives the gain control's figures from the run of section 4
at each corner: the ripple of ``vagc`` over the last pattern at 1 mA p-p
(averaged over one bit), the smallest isolated bit at ``out`` over the mean
swing, and the time from a step of 5 uA to 1 mA p-p in mid-pattern to the
last error at the decision (``steps``). Runs of 72 ones and 72 zeros inside
PRBS7 (``cid``) made no error at 5 uA or at 1 mA p-p at any corner, inside
the runs or in the 40 bits after them. No eye bench made an error after
``ready``. The output level at ``ready`` lay within 17.1 mV of its value
3 us later in the eye benches of that run at 10, 100 and 300 uA, 1 and
2 mA p-p at every corner and at 25 and 30 uA p-p at ss_cold, and 28.3 and
22.9 mV in the two at 15.5 uA p-p at ss_cold (section 5). Outside CI,
section 5 gives the lightest regulated levels at ss_cold, and the README
the runs of ``make agc-levels``.

=============================  =======  =======  =======  =======
Figure                         tt       ss_cold  ss_hot   ff_hot
=============================  =======  =======  =======  =======
``vagc`` ripple (mV p-p)       0.78     1.13     0.94     1.78
Smallest isolated bit (%)      97.5     97.6     97.8     97.9
Step up, to last error (us)    0.79     1.28     0.41     0.39
``vagc`` at 5 uA p-p (mV)      0.01     -0.36    0.03     0.20
=============================  =======  =======  =======  =======

After the step back to 5 uA p-p the signal stays below the decision's
reach until the held peaks and ``vagc`` have decayed. ``steps`` in CI ends
3.0 us after the step back, with errors to its end at every corner.
``make steps-long`` (run on commit f08de8d, extracted core) runs 34 us past
the step back, and the last error at the decision comes 4.6 us after it at
tt, 6.8 us at ss_cold, 5.6 us at ss_hot and 3.2 us at ff_hot. That is the decay time of
the gain control after a drop of light from 1 mA to 5 uA p-p, during which
the receiver makes errors.

The plot below shows the output amplitude and ``vagc`` against the input
level from the model's sweep of 1 uA to 2 mA p-p in 1 dB steps, with the
transistor points of the same run, which section 7 compares with the model.

.. image:: img/model_sweep.png

The transimpedance against frequency, with the gain control idle, is shown
below.

.. image:: img/tz_ac.png

The eyes at the limiting amplifier's decision, ``v(xla.outp) -
v(xla.outn)``, over the last pattern at 1 mA p-p and at 5 uA p-p are shown
below, followed by ``vagc`` with 1 mA p-p present before ``en`` rises.

.. image:: img/eye_1ma.png

.. image:: img/eye_5ua.png

.. image:: img/vagc_1ma.png

7. Real-number model
====================

``model/rx_model.sv`` is a real-number model in SystemVerilog that runs in
Icarus. The bench ``model`` characterises the blocks at the run's corner,
writes the model's parameters, runs transistor transients at 10, 46, 215 and
1000 uA p-p that the model never takes parameters from, and compares the
output amplitude of the two (``amp_error_db`` in section 4). Both start from a
short power-down with the light on and wake as the sequencer drives them, and
the swing is taken over the last of four patterns of light, which starts
about 0.46 us after ``ready``. The model's
gain control follows the detector of section 6 in both gears, with the rate
of the threshold pair taken in each gear from a DC sweep of the peaks against
``ref``, and the follower law fitted on short detector runs. The model then
runs the dynamic-range sweep and the step from 5 uA to 1 mA p-p and back. The
table below gives the output amplitude at ``out``, transistors against model,
from the model bench of the same run.

=========  ==============  ==============  ==============  ==============
Level p-p  tt (mV)         ss_cold (mV)    ss_hot (mV)     ff_hot (mV)
=========  ==============  ==============  ==============  ==============
10 uA      141.4 / 147.3   191.7 / 194.3   147.1 / 152.8   105.8 / 109.7
46 uA      146.7 / 135.4   132.9 / 118.2   154.6 / 146.2   148.4 / 132.8
215 uA     143.6 / 133.0   136.7 / 117.8   155.1 / 142.5   142.8 / 128.5
1000 uA    144.0 / 133.6   202.7 / 195.1   153.7 / 141.5   139.8 / 124.8
=========  ==============  ==============  ==============  ==============

``model_agreement`` is met at tt (0.70 dB), ss_hot (0.74 dB) and ff_hot
(0.99 dB) and missed at ss_cold (1.30 dB, 215 uA p-p). From 46 uA p-p up the
model's ``vagc`` sits 10 to 22 mV above the transistors' in the comparison
window, because the transistors' slow gear is still trimming after the
shift there (section 6), while the model has about reached its final value,
so the model's swing is 0.3 to 1.3 dB smaller. The model follows the
acquisition bleed, the fast gear's coupling and the fast gear's own zero of
section 6. The step up to 1 mA p-p is acquired in 0.77 to 1.43 us in the
model, and the decay after the step back to 5 uA p-p takes 14 to 27 us
(``acquire_us`` and ``release_us``).

8. Sequencer logic
==================

The sequencer is synthesisable SystemVerilog in ``rtl/``. Its self-checking
testbench ``seq`` runs it with the real-number model and checks every count,
``en`` dropped at every count and at random phases, a stopped clock, ``en``
high from power-up and the output level at ``ready``. ``seqreset`` fails on
any unknown output after reset, with ``en`` high, low and unknown from time
0. ``flow`` runs the kit's stock OpenROAD flow on the sequencer with the slow
and fast Liberty corners and a 5 % derate, and routes it. The flow's KLayout
DRC runs without the density rules, which hold over a whole chip, so density
is not checked on the sequencer. Section 4 gives the figures of all three.

9. Drawn core
=============

9.1 Floorplan
-------------

rx_core is drawn by ``layout/rx_core.py``, a KLayout script that places the
kit's PCells from two device tables, one for the input stage and one for the
peak detector. ``make layout`` runs it and writes ``build/gds/rx_core.gds``.
The cell is 396 um by 106 um.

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

9.2 Matching
------------

The two followers of the peak detector are each split in two halves, placed
in the order XMpk_a, XMrf_a, XMrf_b, XMpk_b between two dummies, so the level
shifts of ``pk`` and ``ref`` share one centroid. Their 100 nA sinks are split
and placed in the same way. Every dummy has its gate, drain and source on
``vss``, so LVS drops it.

9.3 Ports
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

9.4 Verification
----------------

``signoff run signoff/rx_core.toml`` checks the drawn core: DRC with the
kit's deck, LVS with Magic and netgen, and the bandwidth from the
photodiode current to ``tia_out`` at the four corners on the extracted
netlist. In the ``.ci/run`` of section 4 it ends SIGNOFF PASS: DRC clean,
LVS matched, an area of 61,720 um2 (501 by 123 um) and the planted fault
``rcb_drawn_short`` caught. The extracted input capacitance is given in
section 4.

9.5 Redrawing the detector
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

10. Misses
==========

The rows missed in the run of section 4 are listed under its table. The
parts below are not met either and stand in ``signoff/pending`` with their
figures and causes:

- V(in) rises above the 1.2 V rating of the input device's gate when light
  of 1 mA p-p or more is present at enable or while ``vdd`` ramps, and
  reaches 1.5 V to 2.1 V at 2 mA p-p (``eye2m`` in the run of section 4),
  while ``vagc`` is still low.
- At 2 mA p-p (stretch) ``vagc`` settles 30 mV above the ceiling of its copy
  at ss_cold and 41 mV below it at ss_hot, against the 50 mV of control range
  the project asks there, because the shunt conducts in saturation at the
  slow corners. The eye at the decision is open at every corner.
- ``out`` is held at 0.762 of ``vdd`` in power-down. At the crossings of fast
  transistors with slow passives and of slow transistors with fast passives,
  that level lies 67 mV above and 55 mV below the enabled dark level, and
  ``func`` reads 67 and 47 errors at the decision there (``make crossings``
  on commit 56f511b, with the release's gain control, not run since).
- After the shift into the slow gear ``vagc`` still trims for one to two
  microseconds at ff_hot, where the fast gear, whose threshold pair balances
  6 to 12 mV lower than the slow gear's, leaves ``vagc`` below its final
  value. ``vagc`` therefore settles after the shift at 100 and 300 uA p-p at
  ff_hot (2.85 and 3.19 us, ``agc_ready_*``), and the model misses
  the transistors at ss_cold and ff_hot (``model_agreement``, section 7).
  At 10 uA p-p at ss_cold the slow gear lifts ``vagc`` from idle over the
  whole run, below the shunt's threshold, and it settles 5.7 us after
  ``en``.
- The simulator options carry a 1e12 ohm shunt on every node, because the
  power-down operating point at ss_cold does not converge without it.
- Only rx_core is drawn. The other analog blocks and the power-on reset are
  simulated from their schematics.

11. Plots
=========

The plots of sections 5 and 6 are drawn by ``make plots``
(``tools/plot_curves.py``) from the run folders of the run of section 4
(``make plots PLOT_RUN=FOLDER`` for a run kept elsewhere), and
the layout picture by ``make layout-image`` (``layout/rx_core_image.py``).
