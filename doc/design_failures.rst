Design failures met while building
==================================

Each entry names the run that showed the failure, its cause and the fix.

Power-down current through the input load resistor
--------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml pd --corner tt`` (schematic).
Seen: 134 uA from ``vdd`` in power-down, against 5 uA.
Cause: the load resistor RL of the input stage runs from ``vdd`` to
``tia_out``, and Rf runs on to ``in``, which the power-down clamp holds at
``vss``. RL and Rf in series drew 1.2 V / 8.5 kohm.
Fix: a pMOS switch in series with RL at its ``vdd`` end, gated by the clamp's
own enable, so RL is open whenever the clamp holds ``in``. RL is 2 um shorter
to make up the switch's 70 ohm. After the fix the same bench gives 3.45 uA at
ff_hot (schematic).

Gain control creeping after acquisition at 1 mA
-----------------------------------------------

Run: ``signoff run signoff/savanna_rx.toml`` and ``signoff sim
signoff/savanna_rx.toml eye1m --corner tt`` (schematic).
Seen: ``vagc`` still rose by about 40 mV/us over the last patterns at 1 mA
p-p, so ``agc_drift_pct`` read 2.73 % at tt against 2 %. A four times faster
integrator did not change the rate.
Cause: the reference follower sat on the common mode of ``gp`` and ``gn``.
As ``vagc`` rises, the level of ``tia_out`` rises with it, and the coupling
capacitors pass that ramp as an offset across the pair. The offset moves
``gp`` against the common mode by more than the amplitude changes, so the
loop could only follow at the rate the coupling network forgets the ramp.
Fix: the reference follower takes the mean of ``gp`` alone, over about 0.4 us,
so an offset moves peak and reference together. The followers' bleed was
raised to 150 nA (300 nA later, below) and the acquisition bleed lowered to
0.6 uA, which shortens their recovery after acquisition. With this fix alone
the same bench gave 0.27 % at tt, with 88 mV p-p at ``out`` and 2.7 % PWD.

Output level at ready with light present at enable
--------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml wake --corner tt`` (schematic).
Seen: with 0.586 mA of light present before ``en`` rises, ``out`` is 155 mV
from its final level when ``ready`` rises, against 20 mV. The dark case is
within 0.1 mV.
Cause: after precharge the overload path raises ``vagc`` and lifts
``tia_out`` from 0.09 V to the trip level near 0.25 V. The loop overshoots to
0.40 V and settles over about 1 us, and the coupling capacitors of the gain
stage keep that movement as an offset with their 0.5 us time constant, which
is still 25 mV at the pair when ``ready`` rises.
Attempts, each run with ``signoff sim ... wake`` at the corners named:
(1) the gain-control reference from the mean of ``gp`` (above) brought the
figure to 54 mV at tt. (2) Holding the coupling shorts on through the 0.9 us
acquisition window gave 106 mV at tt, because the overload loop rings longer
without the peak loop's damping. (3) Letting the overload path act during
precharge, so that ``tia_out`` is near its level when the shorts open, gave
89 mV at tt and 93 mV at ss_cold: the overload path, a comparator driving
30 uA into the integrator, then settled into a limit cycle of about 30 mV at
``tia_out``. (4) A resistor-loaded detector and a degenerated pull device, for
a linear overload path of about 200 uA/V and 13 uA at most, removed the
ringing but lost to the threshold pair's own current and took 0.8 us to lift
``vagc``, giving 157 mV at tt. None of (2) to (4) was kept. The overload path
needs its full current for acquisition and a linear, lower gain near its trip
point, which neither form gives. The row stays on the pending list with its
best figure, 127.5 mV at ss_cold from the committed design.

Gain-control threshold spread over corners
------------------------------------------

Run: ``signoff run signoff/savanna_rx.toml`` (schematic), then a DC sweep of
agc_amp alone with ``pk - ref`` swept and ``vagc`` free, a hand deck at the
time and now ``make agc-threshold`` (schematic).
Seen: the eye at 1 mA p-p closed at ff_hot (2 errors, 60 mV at ``out``) and
at 2 mA p-p (52 errors). The threshold read 17 mV at tt, 6.9 mV at ff_hot and
23.8 mV at ss_cold.
Cause: the output stage was a pMOS common source behind an nMOS mirror load.
At balance the mirror holds the first stage near one nMOS Vgs, while the pMOS
needs its gate near VDD less one pMOS Vgs to carry the sink current, so the
first stage sat off balance by a systematic offset that moved with supply,
process and temperature.
Fix: an nMOS common source at the mirror's current density with a pMOS
source from ``pbias``. ``make agc-threshold`` then reads 25.1 mV at tt,
25.0 mV at ff_hot, 22.9 mV at ss_cold and 24.8 mV at ss_hot.

Slow approach of the gain control at ss_hot
-------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye1m --corner ss_hot`` (schematic)
and copies of its deck with single values changed.
Seen: ``vagc`` still rose by about 0.1 V/us over the last patterns at 1 mA,
so ``agc_drift_pct`` read 6.5 %.
Cause: at ss_hot the shunt needs ``vagc`` near 1.06 V, so the loop must travel
far, with a small error, while ``tia_out`` and with it the level of ``gp``
still move. The peak follower could droop by only 75 mV/us.
Attempts: a 300 nA bleed gave 3.6 %. A 2 pF integrator on top gave 2.35 % at
ss_hot but 2.10 % at tt, and a 1 pF integrator gave 1.58 % at ss_hot but made
``vagc`` hunt by 50 mV within a pattern at tt, closing the eye to 0.14 UI.
The 300 nA bleed with the 5 pF integrator is kept, and the row stays on the
pending list for ss_hot.

Detector followers near ground at ss_cold (open)
------------------------------------------------

Run: a copy of the ``wake`` deck at ss_cold from ``signoff run
signoff/savanna_rx.toml``, with ``pk``, ``ref`` and the overload nodes saved
(schematic).
Seen: after the lit enable, ``pk`` and ``ref`` sit between 0.05 V and 0.15 V
and are still rising 3 us later, and ``vagc`` rings between 0.57 V and 1.10 V
for about 0.8 us after precharge.
Cause: each follower is two stacked nMOS at 300 nA. At -40 C and the slow
corner two Vgs come to about 1 V, more than the level of ``gp``, so the bleed
devices leave saturation and the followers recover only slowly after the
acquisition bleed. The loop still settles at ss_cold because ``vagc`` reaches
its ceiling there, but the lit wake-up suffers.
Fix: not made yet. Single followers would keep ``pk`` near 0.35 V at ss_cold,
but then leave too little headroom for the tail of the threshold pair at
ss_cold, so the threshold amplifier's input stage must change with them.

Closed eye at 2 mA p-p at ff_hot (open)
---------------------------------------

Run: ``signoff run signoff/savanna_rx.toml`` (schematic), then a copy of the
``eye2m`` deck at ff_hot with the inner nodes saved.
Seen: 25 errors over the last pattern at 2 mA p-p, a stretch row. ``vagc``
stays between 0.44 V and 0.61 V from 1.3 us to the end, ``in`` swings from
0.50 V to 0.98 V and ``tia_out`` stays between 0.12 V and 0.28 V.
Cause: the overload detector is a bare nMOS, so its trip follows the nMOS
threshold. A DC sweep of agc_amp alone (a hand deck, schematic) puts it at
0.15 V at ff_hot, against 0.24 V at tt and 0.33 V at ss_cold, which at ff_hot
lies well inside the input stage's triode region. The low-passed ``tia_out`` settles on that trip
point, so the overload path and the threshold pair balance with the shunt
half open, and the input stage stays clipped. The clipped signal reads small
at the detector, so the peak loop asks for more gain, not less.
Fix: not made yet. The trip point should follow the input stage's own limit,
the cascode bias less one threshold, rather than a bare nMOS threshold.

Output floating in power-down
-----------------------------

Run: ``signoff sim signoff/savanna_rx.toml pd --corner CORNER`` at the four
corners, with the enabled dark phase added to the deck (schematic).
Seen: ``out`` sat at 982 mV in power-down at tt against its enabled dark
level of 931 mV, and 1023 mV against 978 mV at ff_hot, 908 mV against 850 mV
at ss_hot and 967 mV against 876 mV at ss_cold. Every enable was a DC step of
45 to 92 mV into the limiting amplifier, whose reference starts from the
power-down level.
Cause: both output followers are off in power-down, and ``buf`` and ``out``
were set only by leakage.
Fix: an rhigh divider of about 3 Mohm from ``vdd`` to ``vss`` through
``out``, at a ratio of 0.762, and a 300 kohm pull-up from ``vdd`` to ``buf``,
which keeps the output pMOS off. The same bench then gives ``out`` in
power-down within -16.6 mV of the enabled level at tt, -7.7 mV at ss_cold,
+19.7 mV at ss_hot and -2.8 mV at ff_hot, and 3.80 uA of power-down current
at ff_hot (3.24 uA before). The few millivolts aimed for are not reached.
The enabled level depends on ``ibias`` through the gain-stage loads and on
both followers, and no reference current reaches these blocks in power-down
(``nbias`` and ``pbias`` are clamped to the rails), so a fixed share of
``vdd`` is the closest they can hold. The enabled dark level lies between
0.746 and 0.776 of ``vdd`` over the corners.
A replica of the output chain (a gain-stage load, the two followers), biased
from ``ibias``, which keeps flowing in power-down, through stacks of 8 and 50
series devices for 0.36 and 0.2 uA, held ``out`` in power-down within
2.1 mV of the enabled dark level at the four corners and within 3.1 mV at the
four crossings, with 4.60 uA of power-down current at ff_hot (a short
``pdlevel`` deck and ``pd``, schematic). Over 30 mismatch samples at tt the
difference had a sigma of 4.56 mV. A ``.ci/run`` of commit 027a6b7 with it
ended SIGNOFF OPEN with only pending rows failing (``long_runs_1ma`` read 3
errors at ff_hot) in 204.1 CPU-minutes. The ``.ci/run`` of 2f87c5b had
taken 157.7, but the ``.ci/run`` of 100ef22, with the same circuit as
2f87c5b and the same figures, took 190.9, so the CPU time of a whole run on
this machine varies by about 20 % and the hold's own share was not
established. Its 63 devices are simulated in every transient. The stacks
lumped into two
1u/8u and five 2u/10u devices put the power-down level 48 to 138 mV low. It
was not kept on this commit; its CPU cost is to be measured bench by bench
and the stacks brought to fewer devices at the same currents before it
lands.

Transient operating point at ss_cold
------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml func --corner ss_cold``, the same
for ``eye1m``, ``wake`` and ``pd`` (schematic), with ``run.log`` read for
the stepping notes.
Seen: gmin and source stepping failed and ngspice fell back to a transient
operating point. In ``func`` that left ``out`` at 742 mV and the model's
reference at 522 mV, so the bench read 63 errors at the amplifier's decision
and ``eye1m`` a closed eye, both from the simulator alone. The divider on
``out`` made ``pd`` fall back at ss_cold too.
Cause: the harness gave precharge low at the operating point, because
d_cosim drives no output there, while the real power-down has precharge
high. Apart from that, nodes of the detector (``pk``, ``ref`` and the timer)
are held in power-down only by leakage, which at -40 C is far below a
picoampere. A tighter abstol helped ``pd`` but not ``func``.
Fix: the harness repeats the RTL's OR of precharge with ``en`` low in XSPICE
gates, which are solved at the operating point, and the simulator options
add ``rshunt=1e12``, a shunt of 1 pA/V on every node. After the fix none of
``pd``, ``func``, ``wake``, ``eye1m`` and ``eye2m`` falls back at ss_cold,
``func`` reads 0 errors at the decision there and ``eye1m`` 5.2 % PWD.

Closed eye at the amplifier's decision at 1 mA, tt
--------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye1m --corner tt`` with the
decision taken on ``v(xla.outp) - v(xla.outn)`` (schematic).
Seen: 40 errors over the last pattern at the decision and no open eye, while
the re-centred output has no errors and 0.91 UI. ``out_drift_mv`` reads
20.3 mV.
Cause: the pattern mean of ``out`` falls from 927 mV to between 817 and
835 mV from 0.8 us to 4.1 us after the light starts, and comes back to
939 mV in the last pattern. The model's 4 us reference follows it down and
then lags, so the amplifier reads most zeros of the last pattern as ones.
This is the travel of ``vagc`` through the coupling network of the gain stage.
Fix: not made yet. It needs the gain control to settle before ``ready`` and
a coupling network that rejects slow moves of ``tia_out``.

Lit wake-up with modulated light
--------------------------------

Run: ``signoff sim signoff/savanna_rx.toml wake --corner CORNER`` with 1 mA
p-p PRBS7 present before the lit enable, the level taken as the mean over
whole patterns (schematic).
Seen: the output level at ``ready`` is 43.8 mV from its value 3 us later at
tt, 43.7 mV at ss_cold, 6.0 mV at ss_hot and 14.4 mV at ff_hot, against
20 mV. The dark case stays within 0.2 mV.
Cause: the same slow travel of the output level as at 1 mA in ``eye1m``.
The earlier lit case with DC light gave the peak loop no signal.
Fix: not made yet.

Input voltage at 2 mA with the gain control idle
------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye2m --corner CORNER`` with
``vin_max_mv`` added (schematic).
Seen: V(in) reaches 1802 mV at tt, 2054 mV at ss_cold and 2069 mV at
ss_hot while 2 mA p-p arrives with ``vagc`` held idle, above the 1.2 V
rating of M1's gate. At ss_hot the peak comes 0.25 us after the light
starts, 0.15 us after ``en`` rises, with ``vagc`` at 8 mV. The highest V(in)
in ``wake`` is 1208 mV at tt, at the lit enable with 1 mA p-p.
Cause: about 60 ns after ``en_bias``, once the cascode bias is up, the input
stage's power-down clamp lets go of ``in``, and the light charges ``in`` at
about 1 V/ns. The overloaded stage pulls ``tia_out`` down to about 0.45 V,
so the only path left is the 10u diode from ``in`` to ``tia_out``, which
drops more than 1 V at 2 mA (``eye2m`` deck copies of 0.4 us at tt).
Attempts: a level clamp alone, a sense stage and a 10u clamp, answered too
late (1839 mV); faster versions (a 40 uA gate sink, 100 fF from ``in`` to the
clamp gate) rang between 0.2 and 1.4 V at about 400 MHz; a 40u diode alone
reached 1587 mV. A clamp block outside the core, whose 20u/0.13u clamp from
``in`` is released over about 0.2 us by a 10 uA sink on 1 pF, held on by a
level sense about 0.3 V above the idle level of ``in``, with a 40u diode to
``tia_out``, kept V(in) at 845, 1043, 932 and 788 mV in ``eye2m`` at tt,
ss_cold, ss_hot and ff_hot, and below 0.9 V in ``wake`` and ``steps`` at the
four corners (single benches, schematic). It cut the bandwidth at tt from
212.6 to 163.6 MHz (145.6 MHz at ss_hot), and the model bench's own top
level does not hold it yet.
Fix: not made on this commit. The clamp block needs its capacitance on
``in`` trimmed, the noise compared with the present figures and the model's
top level before it lands, and ``vin_2ma`` stands in ``signoff/pending``.

Eye at the amplifier's decision below 1 mA
------------------------------------------

Run: ``make agc-levels`` at tt, 10, 46 and 215 uA p-p present at enable,
with the decision taken on ``v(xla.outp) - v(xla.outn)`` (schematic).
Seen: at 10 uA the eye is open at the decision (0 errors, 2.0 % PWD), at
46 uA the PWD is 13.1 % against 3.1 % re-centred, and at 215 uA the eye is
closed with 5 errors while the re-centred output has none. ``agc_drift_pct``
reads 4.2 %, 1.2 % and 1.9 %.
Cause: the same slow travel of the output level as at 1 mA, which the
re-centred figures did not show.
Fix: not made yet.

Capacitor top plate open in the first core drawing
--------------------------------------------------

Run: ``signoff extract signoff/rx_core.toml rx_core`` (drawn core).
Seen: LVS found 37 nets in the layout against 36 in the schematic, with the
top plate of Ccas on a net of its own and ``vcas`` short of one capacitor.
Cause: the cmim PCell insets its TopMetal1 plate from the MIM edge by a
margin that depends on the size. It is 0.51 um on the 30 um Ccas and under
0.1 um on the 36 um capacitors, so the top-plate tab, drawn to a fixed
height, stopped short of the plate on Ccas alone.
Fix: the tab is drawn up to the plate that the PCell actually holds. The
same command then reports a match.

Benches that named schematic devices
------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml noise --corner tt`` and ``signoff
sim signoff/savanna_rx.toml loop --corner tt`` (extracted core).
Seen: the noise bench stopped with "rf_rms equals what?" and the loop bench
with "no M1 found in tia_input", so neither gave a figure.
Cause: the extracted core is one flat subcircuit with its devices
renumbered. The noise bench read Rf's share by its schematic name, and the
loop bench looked for XM1 inside tia_input.
Fix: the noise bench prints only the total, which is the locked figure. The
loop bench finds M1's fingers in a flat core by their gate on ``in`` and a
channel end on the cascode node, and keeps the old search for the
schematic. It then gives 80.8 degrees idle and 52.96 degrees over the grid at
tt (extracted), against 69.0 and 52.9 degrees on the schematic.

Gain control travelling for microseconds after a lit enable
-----------------------------------------------------------

Run: copies of the ``eye1m`` deck at the four corners with the inner nodes
saved, judged at the decision of the limiting-amplifier model (the sign of
``v(xla.outp) - v(xla.outn)``) over the last pattern (schematic).
Seen: with the first cut ``vagc`` settled 5.2 to 5.6 us after ``en``. At tt
the decision showed 13.0 % PWD and the pattern mean of ``out`` still moved
22 mV over the last two patterns, and at ss_cold the eye at the decision was
closed (63 errors) with a move of 44 mV.
Cause: the overload path lifted ``vagc`` only after release, as a comparator,
and the peak loop then travelled most of the range with a small error. Every
move of ``tia_out`` after release reached ``out`` through the coupling
network.
Fix: the gain control now acquires during precharge, while the coupling of the
gain stage is still shorted, and the peak loop only trims after release. The
overload path senses the DC drop across the feedback, the low-passed
difference of ``in`` and ``tia_out``, against a trip of about 64 mV set by a
resistor and half the tail current of a pair. The drop is zero in the dark,
56 to 69 mV in regulation at 1 mA p-p (105 mV at ss_cold, where ``vagc``
sits at its ceiling), and several hundred mV once the input stage leaves its
range, so the trip follows the input stage at every corner.
The rectified excess enters the integrator at the threshold pair's node, which
keeps both loops linear and gives them the same zero. A trip at the cascode
bias less one threshold was not tried, because it would stop ``vagc`` at the
edge of clipping, far below its final value. Precharge lasts 20 counts of
the sequencer instead of 8, and ``ready`` stays at 32 (1.745 us after
``en``), which leaves 0.62 us for the trim. The figures of the design as it
stands are in the last section below.

Fast release holding the peak low
---------------------------------

Run: copies of the ``eye1m`` deck at tt and ff_hot with ``pk``, ``ref`` and
the comparator output saved (schematic).
Seen: with single followers and nMOS comparator pairs, ``pk`` sat 56 mV below
``ref`` at ff_hot, and the loop regulated ``out`` to 285 mV p-p, against about
120 mV.
Cause: the fast-release comparator had become an nMOS pair behind a pMOS
mirror. Its output could fall only to the pair's tail, about 0.65 V at ff_hot,
so the 2 uA release switch stayed on.
Fix: the comparator's output is the mirrored current of the peak side against
a sink of half the tail, so ``fout`` falls to ``vss`` below the trip. The trip
was also raised to about 30 mV, twice the threshold.

Peak and reference high at release
----------------------------------

Run: a copy of the ``eye1m`` deck at tt with ``pk`` and ``ref`` saved
(schematic).
Seen: at release both hold capacitors were about 60 mV above their level in
regulation and drooped at 0.35 V/us, so the threshold pair pushed ``vagc``
down for 0.5 us and the output level at ``ready`` was 94 mV from final.
Cause: in power-down the followers charge both capacitors to near ``vdd``, and
the bleed takes about a microsecond to bring them down.
Fix: 5 uA sinks switched by precharge pull both below their level, so the
followers charge them within a few bits of release.

Second-order coupling network
-----------------------------

Run: copies of the ``eye1m`` deck at tt and ss_cold (schematic).
Seen: with the reference capacitor of the pair returned to a 1 us low-pass of
``tia_out`` and 1 us on each side, the decision showed 3 errors at tt, and at
ss_cold the pattern mean of ``out`` rose from 730 mV to 933 mV over 5 us, with
19 % PWD.
Cause: the low-pass still lagged the move of ``tia_out`` made during precharge
when the shorts opened, so its remainder reached the pair after release, and
the second time constant doubles the droop of long runs for a given corner.
Fix: not kept. The network stays first order at 0.5 us, with rppd bias
resistors, because rhigh put the time constant at 0.8 us at ss_cold and
0.36 us at ff_hot. Each precharge short has about 8 kohm in series (40 ns),
so the capacitor holds the mean of ``tia_out`` over several bits when it
opens. The network needs no rejection of slow moves once ``tia_out`` settles
before release.

Overload path as a pure integrator
----------------------------------

Run: copies of the ``eye1m`` deck at tt, ss_hot and ff_hot (schematic).
Seen: with the overload current fed to the node between the integrating
capacitor and Rzero, ``vagc`` overshot to 1.14 V during precharge at tt and
settled 4.9 us after ``en``. With one third of Rzero left in its path, it
overshot to 1.18 V at tt and 1.20 V at ff_hot, and settled 3.2 to 4.8 us after
``en``.
Cause: the 160 ns low-pass of the drop lags the integrator, and only the
proportional part of the integrator, Rzero, answers the lag.
Fix: the overload current enters at the threshold pair's node, through the
whole of Rzero.

Acquisition late at ss_cold
---------------------------

Run: copies of the ``eye1m`` deck at the four corners (schematic).
Seen: with a 16-count precharge the output level at ``ready`` was 205 mV from
final at ss_cold and 62 mV at ss_hot. With 20 counts and a 20 uA threshold
pair it was still 76 mV at ss_cold.
Cause: at ss_cold the shunt conducts in saturation and ``tia_out`` follows
``vagc`` almost one to one. ``vagc`` reached its ceiling only at release, and
the threshold pair, which pushes ``vagc`` down with ``pk`` equal to ``ref``
during precharge, slowed the overload path.
Fix: a 10 uA threshold pair, a 1:8 output of the overload path (40 uA at most)
and a wide output device, so that ``vagc`` reaches its ceiling with little
further travel of the first stage. The same run then gives 0.6 mV at ss_cold.

Threshold and trip low at ff_hot
--------------------------------

Run: DC sweeps of agc_amp alone with ``pk - ref`` or the drop swept, ``ref``
at the detector's operating point of each corner (hand decks, schematic), and
a copy of the ``eye1m`` deck at ff_hot.
Seen: with 4u mirrors the threshold read -0.1 mV at ff_hot against 13 to 15 mV
elsewhere. With wider mirrors and a 2u/1u rectifier diode behind a 1:8 mirror
it read 7.5 mV, the overload path balanced the threshold pair at a drop of
29 mV, and the eye at 1 mA p-p closed at ff_hot (62 errors, 16 mV p-p at
``out``).
Cause: first the pair lost its saturation margin with ``pk`` near 0.87 V, and
then the subthreshold current of the rectifier's 16u/1u output device at its
idle level, at 85 C on the fast corner, outweighed the threshold pair's
imbalance.
Fix: 8u/1u mirrors and a 0.5u/2u diode with a 4u/2u output. The sweeps then
give a threshold of 14.2 mV at ff_hot and 17.0 to 18.2 mV elsewhere, and a
balance of the two paths during precharge at a drop of 65 to 89 mV.

Ready count against the wake-up testbench
-----------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml wake`` at the four corners
(schematic).
Seen: with ``ready`` at 35 counts the bench printed no figure, and at 33
counts the dark case read 32.7 to 35.7 mV from final at every corner, while
the lit case read 0.2 to 24.5 mV.
Cause: the bench takes the final dark level in the clock period that ends
3 us after ``ready``. From 33 counts on, that period reaches the step to 2 mA
at 5.3 us, and from 35 counts it passes the end of the dark enable.
Fix: ``ready`` stays at 32 counts (1.745 us after ``en``), with precharge
released at 20. The wake bench was later re-timed so that a wake-up of up
to 2 us fits its windows. With that bench, 35 counts gave 20.2 mV for the lit
case at tt against 19.4 mV at 32 counts (``signoff sim
signoff/savanna_rx.toml wake --corner tt --schematic``), so the longer count
does not help and 32 is kept.

Output level at ready at tt
---------------------------

Run: ``signoff sim signoff/savanna_rx.toml wake --corner tt`` on copies of
the design with one value changed, then ``wake`` at the other corners and
``eye1m`` at the four corners for the values kept or nearly kept (extracted
core, other blocks schematic).
Seen: the lit case of ``wake`` (1 mA p-p PRBS7 present before ``en``) read
20.145 mV from final at ``ready`` at tt against 20 mV, with ``out`` 912 mV at
``ready`` and 932 mV 3 us later. The other corners read 2.2 to 5.1 mV.
Cause: at release ``vagc`` was still short of the value that the peak loop
settles at, so the trim after release moved ``tia_out``, and the coupling
network passed that move to ``out`` with its 0.5 us time constant.
Attempts (figure of the lit case at tt):

=====================================================  ============
Change                                                 Lit (mV)
=====================================================  ============
none (trip 64 mV, threshold 17 mV, release at 20)      20.145
``ready`` at 35 counts                                 20.2
threshold of 26 mV (Rthr 19.5 um long)                 20.67
precharge released at 22 counts                        19.52
trip of 60 mV (Rtrip 46 um long)                       18.30
trip of 56 mV (Rtrip 43 um long)                       16.44
trip of 49 mV (Rtrip 38 um long)                       12.92
=====================================================  ============

A lower trip lets the overload path bring ``vagc`` nearer its final value
during precharge, but the drop in regulation at 1 mA p-p lies between 56 and
69 mV, so the path also joins the regulation and compresses the output. With
the 49 mV trip the 1 mA eye at tt closed at the decision (2 errors, 73.6 mV
p-p at ``out``).
Fix: the 56 mV trip is kept. ``wake`` then reads 16.44 mV at tt, 2.53 mV at
ss_cold, 1.09 mV at ss_hot and 3.56 mV at ff_hot, and ``eye1m`` gives PWD at
the decision of 1.52 % (tt), 6.22 % (ss_cold), 4.76 % (ss_hot) and 5.18 %
(ff_hot), against 0.28 %, 6.22 %, 3.73 % and 3.83 % with the 64 mV trip. The
output swing at 1 mA p-p is 76 mV at tt and 54 mV at ff_hot, against 77 mV
and 60 mV before. The re-centred figures, sliced at the middle of the 5th
and 95th percentiles of ``out``, now show one error at tt and at ff_hot,
while the decision of the limiting-amplifier model has none. The 60 mV trip
kept that re-centred eye open (0.81 UI at tt) at 18.30 mV.

Slow trim at low and middle levels (open)
-----------------------------------------

Run: copies of the ``eye1m`` deck with the light at 10, 100 and 300 uA p-p
present before ``en``, at tt, ss_cold and ss_hot (schematic).
Seen: at 10 uA p-p ``vagc`` stays at ``vss`` until after ``ready`` and settles
3.7 to 5.2 us after ``en``, although the output level at ``ready`` is within
15 mV of final and the eye at the decision stays open. At 100 and 300 uA p-p
``vagc`` is still 22 to 57 mV below its final value at ``ready``, and at tt
the output level at ``ready`` is 20.6 to 22.1 mV from final (12.2 to 19.8 mV
at ss_cold and ss_hot).
Cause: at 10 uA p-p the drop across the feedback (about 44 mV) stays below the
trip, so the peak loop alone lifts ``vagc`` through the range where the shunt
is still off, with an error of a few mV. At the middle levels the two paths
balance during precharge at a drop well above the regulated one, and the peak
loop trims the rest with an error of a few mV. A threshold pair of twice the current
(20 uA) gave 21.1 mV at 1 mA p-p and 38.5 mV at 100 uA p-p at tt, and was not
kept.
Fix: not made yet.

Gain control after the redesign (figures)
-----------------------------------------

The table gives the figures of the design as committed at 1 mA p-p present
before ``en``. PWD and drift come from ``signoff sim signoff/savanna_rx.toml
eye1m --corner X``. The decision, the move of the output level and the lit
output level at ``ready`` (pattern means at ``ready`` and 3 us later) come
from copies of the ``eye1m`` deck with the limiting amplifier's reference
started at the enabled dark level of ``out``. Every figure is from the
schematic.

========  ========  ==========  =========  ========  ========  ==========
Corner    PWD (%)   PWD at      Drift (%)  Move of   Lit at    ``vagc``
                    decision                ``out``   ready     settled
                    (%)                     (mV)      (mV)      (us)
========  ========  ==========  =========  ========  ========  ==========
tt        6.13      2.74        0.003      0.36      15.8      1.29
ss_cold   5.92      5.77        0.0001     0.00      1.5       0.82
ss_hot    3.58      1.01        0.087      0.49      3.9       2.08
ff_hot    7.85      4.23        0.001      0.05      2.2       1.26
========  ========  ==========  =========  ========  ========  ==========

``signoff sim ... wake`` gives 1.745 us at every corner and a ready error of
3.95 mV (tt), 2.71 mV (ss_cold) and 0.74 mV (ss_hot). At ff_hot it reads
0.30 mV, which the sign-off tool leaves unmeasured because the figure looks
too small to be in mV. ``func``, ``ac``, ``noise`` (18.2 to 26.3 nA), ``loop``
(51.7 deg or more), ``power`` (4.24 mW), ``pd`` (2.71 uA) and ``offset``
(sigma 4.75 mV) are met. ``eye2m`` is met at ss_cold (6.9 %) and ss_hot
(4.7 %) and closed at tt (19 errors) and ff_hot (28 errors). At 2 mA p-p the
drop in regulation lies above the trip, so the overload path compresses
further than the peak loop asks. The highest V(in) at a lit enable with 2 mA
p-p is 1.85 V at tt and 2.05 V at ss_cold and ss_hot (1.83 V with the first
cut at tt), set by the input clamps, which were not changed. At 5 uA p-p
``vagc`` stays below 20 mV at tt, ss_hot and ff_hot, but at ss_cold it starts
to rise 2.4 us after ``en`` and reaches 0.2 V at 3.3 us, without errors. These
three items are open.

Output step at enable at the crossings (open)
---------------------------------------------

Run: ``make crossings`` on the committed design, then ``signoff sim
benches/outside_ci.toml pd --corner X`` at the four crossings (extracted
core, other blocks schematic).
Seen: at ff 1.14 V 85 C with slow passives (``ff_lv_hot_wcs``) ``func``
read 67 errors at the decision and ``eye1m`` 3 errors, and at ss 1.14 V
-40 C with fast passives (``ss_cold_bcs``) ``func`` read 47 errors. The
re-centred figures of the same runs have no errors (0.98 UI at 5 uA p-p).
``pd`` gives ``out`` in power-down 67.4 mV above its enabled dark level at
``ff_lv_hot_wcs`` and 55.1 mV below it at ``ss_cold_bcs`` (10.8 mV and
-21.1 mV at the other two crossings).
Cause: the enabled dark level of ``out`` is ``vdd`` less the drop across the
gain-stage load, an rppd resistor carrying a share of the bench's fixed
``ibias``, less the nMOS follower's gate-source voltage, plus the pMOS
follower's. The resistor corner alone moves the drop by about 45 mV each
way, so the level runs from 0.72 to 0.81 of ``vdd`` at the crossings, while
the power-down divider holds a fixed 0.762 of ``vdd``. The limiting
amplifier's reference starts from the power-down level and follows ``out``
with 4 us, so the last pattern of ``func``, 3.2 us after ``en``, is still
sliced off centre.
Attempt: because ``ibias`` keeps flowing into its diode in power-down, a
mirror of it (twenty 2u/1u devices in series, about 0.5 uA) carried a
replica of the load drop on 580 kohm of rppd from ``vdd``, and 1 Mohm of
rhigh joined that node to ``out`` in place of the divider. ``pd`` (copy of
the design, extracted core) then gave ``out`` in power-down 4.4 mV from the
enabled dark level at tt, -11.3 mV at ss_cold, -2.2 mV at ss_hot, -9.4 mV at
``ss_cold_bcs`` and 2.7 mV at ``ss_hv_cold_wcs``, but 53.9 mV at ff_hot,
68.5 mV at ``ff_lv_hot_wcs`` and 45.5 mV at ``ff_lv_hot_bcs``. At ff_hot the
replica sat 14 mV above ``gp``, leakage of the output source device lifted
``out`` a further 14 mV above the replica, and the two followers put the
enabled ``out`` 26 mV below ``gp`` (4 mV above it at tt). It was not kept.
Fix: not made yet. A hold that follows the enabled level at the fast hot
corners needs a lower impedance than a few hundred kohm against the leakage,
and a replica of the two followers' offset, within the power-down current.

Sequencer and power-on reset
----------------------------

The notes below cover the sequencer with its power-on reset (findings D3 and
D4 of the first-cut review) and its benches in Icarus.

Power-on reset coming up released at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: a hand ngspice deck of the por alone with the kit's ff corner at 85 C,
``vdd`` ramped from 0 V to 1.26 V in 100 us (schematic).
Seen: ``rst_n`` followed ``vdd`` from 0.15 V on, so the reset was never
asserted. tt, ss_cold and ss_hot and every 1 us ramp were correct.
Cause: the latch's pull-up on ``trip`` was a 0.15/2 um pMOS. Below 0.1 V
supply the leakage of the detector and of the keeper beat it, the latch
settled released, and the release then switched the detector off for good.
Fix: a wide pull-up (4/0.5 um) whose current at the trip is set by a series
rhigh, two long detector devices in series, and a sense node one pMOS
threshold below ``vdd``, so the detector has no drive below about 0.3 V.
After the fix ``rst_n`` stays below 30 mV at 0.1 V supply at the four
corners.

Power-on reset chattering at release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/savanna_rx.toml por --corner tt`` (schematic).
Seen: ``high_pct`` read -0.08 % on the 100 us ramp. ``rst_n`` rose and fell
back five times within 1 us of its first release, at 0.82 V.
Cause: ``rst_n`` opened the sense switch while ``good`` was still at half of
``vdd``. The pull-up was then still on, ``trip`` rose again and the latch
re-armed.
Fix: the stage after ``good`` is skewed (nMOS 0.15/2 um), so ``rst_n`` rises
only once ``good`` is at about 70 % of ``vdd``, where the pull-up is off and
the keeper on. The pMOS of the latch inverter is twice as wide. After the fix
``high_pct`` is 99.85 % or more at the four corners.

Sequencer unknown behind the clock gate in co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: a small Icarus test of a flip-flop whose asynchronous clear is low from
time 0, with the inputs set before the processes start, as d_cosim sets them.
Seen: the flip-flop stayed unknown.
Cause: Icarus sees no edge on a value set at time 0. Before the clock gate,
clock edges with ``en`` low cleared the flip-flops in the harness. With the
gate, no clock reaches them in power-down, and the benches start with ``vdd``
already up, so the por gives no pulse either.
Fix: the harness shows the logic ``en`` high from 1 ns to 2 ns, and the
falling edge clears it. ``en_bias`` and ``ready`` are held low in XSPICE from
0.5 ns to 3 ns, so the unknown outputs of that pulse never reach the analog.
``signoff sim ... wake --corner tt`` then gives ready at 2.2585 us and
8.637 us and ``wake_us`` 1.7445, as before the change, and ``ready_error_mv``
20.149 against 20.145. ``func`` gives 0 errors and ``out_drift_mv`` 0.51143
against 0.51152 (both schematic).

Unknown reported on known outputs in the reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``sh benches/seq/run.sh seqreset``.
Seen: ``unknowns = 1`` at 2 ns, while the same statement printed the
outputs as 0, 1 and 0.
Cause: Icarus 13's ``$isunknown`` on a concatenation of bit-selects with a
loop index. The reason inside the simulator was not found.
Fix: the test compares the XOR reduction of the outputs with ``x``, which a
single ``x`` or ``z`` bit sets. With the clear made to ignore ``rst_n``, the
test counts 14,994 unknowns and stops with an error.

Power-on reset and sequencer (figures)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the figures of ``signoff sim signoff/savanna_rx.toml por
--corner X`` on the por as committed (schematic). The low level is the
highest ``rst_n`` while ``vdd`` is under 0.6 V, over both ramps.

========  ===========  ===========  ==========  ==========
Corner    Release,     Release,     Low level   Current
          1 us ramp    100 us ramp  (mV)        after
          (V)          (V)                      release (nA)
========  ===========  ===========  ==========  ==========
tt        0.907        0.814        52.9        0.99
ss_cold   1.036        0.940        93.5        0.11
ss_hot    0.959        0.850        53.8        0.51
ff_hot    0.787        0.701        24.1        15.0
========  ===========  ===========  ==========  ==========

``signoff sim signoff/savanna_rx.toml seq`` gives 0 failures over 3,550
comparisons and a level at ``ready`` 13.16 mV from final at 1 mA p-p and
0 mV dark, both from the model at its typical parameters (model of the model
branch, copied in for the run). ``seqreset`` gives 0 unknowns over 19,992
samples. With the planted fault ``precharge_late`` applied to a copy, ``seq``
gives 59 failures. The por was not run on the extracted layout, since it is
not drawn, and ``pd`` does not yet count the sequencer.

Sequencer flow and the synthesised sequencer
--------------------------------------------

The notes below come from ``flow/run_flow.sh`` run by hand in a scratch
folder and from ``signoff sim signoff/savanna_rx.toml pd`` with the
sequencer in kit cells.

Stock supply grid wider than the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``flow/run_flow.sh`` with the platform's own ``pdn.tcl``.
Seen: the flow stopped in floorplan with PDN-0185, insufficient width
(47.04 um) for straps on TopMetal1 of 40 um total width at 13.6 um offset.
Cause: the platform grid places a TopMetal1 and TopMetal2 ring and straps at
a 75.6 um pitch, and the sequencer's core is 47 um wide at 30 % utilisation.
Fix: ``flow/pdn.tcl`` keeps the grid on Metal1 to Metal5, with a ring on
Metal4 and Metal5 and Metal4 straps at a 20 um pitch.

Density rules on the block alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: the flow's ``make drc`` on ``6_final.gds``.
Seen: 15 items, every one a global density or fill rule (AFil.g, AFil.g2,
GFil.g, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c, TM2.c) over the whole 82 um
die. No other rule fired.
Cause: these rules hold over a chip with its fill, and the block carries no
fill of its own.
Fix: the bench runs the platform's deck with ``densityRules=false``. Density
is left to the macro and is not checked on the sequencer.

Power-down transient stalling on clock edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/savanna_rx.toml pd --corner tt`` and ``--corner
ff_hot`` with the sequencer in kit cells (schematic analog).
Seen: ngspice stopped with timestep too small between 1.36 us and 2.13 us,
always on a rising edge of the bench clock while the sequencer counted,
naming ``ibias`` or ``rst_n`` as the trouble node. Power-down itself ran
clean. A higher iteration limit (itl4=100), trapezoidal integration,
reltol=1e-3, 2 ns clock edges and small capacitors on ``ibias`` and ``rst_n``
each failed at ff_hot or tt.
Cause: not found. The nodes named are static, so the failing Newton
iteration is taken to start in the kit cells' switching.
Fix: the deck holds the transient step to 0.1 ns. It then ran at tt and
ff_hot with the original 1 ns clock edges, at about 770 CPU seconds a
corner against 15 before.

Power-down current with the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/savanna_rx.toml pd`` at tt and ff_hot, before and
after the synthesised sequencer was added (schematic analog, kit cells at
transistor level, ``rst_n`` held high through 10 kohm).
Seen: ``idd_ua`` rose from 0.451 to 0.903 uA at tt and from 3.279 to
4.315 uA at ff_hot. The sequencer's own supply carries 0.450 uA at tt and
1.031 uA at ff_hot, with its clock gated by ``en``.
Cause: in power-down the clock still toggles the input inverter and the
clock input of the clock gate, and the kit cells leak more at 85 C on the
fast corner. The split between the two was not measured. With 2 ns clock
edges and a 1 kohm source resistance the sequencer drew 1.369 uA at ff_hot,
so the figure depends on the clock's edge rate.
Fix: none needed for the 5 uA stretch limit, which holds with 0.685 uA to
spare at ff_hot.

Real-number model
-----------------

The notes below come from building the model bench ``model``. Every figure is
from the model bench with the extracted core and the other blocks from their
schematics, or from copies of its decks and model runs, at tt unless a corner
is named.

Servo on the integrator stalls the detector runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/savanna_rx.toml model --corner tt``, first cut of
the bench.
Seen: the gain-control deck, nine cores with their amplifiers on PRBS at
``gp``, ran for more than five minutes without reaching 1 us. One core alone
took 6.5 minutes for 0.3 us.
Cause: each amplifier's ``vagc`` was held at mid-supply by a behavioural
current source on ``stage1`` in the transient, and that loop forced the
simulator to very small steps.
Fix: the servo is kept for the operating point only, where it gives the
overload path's rate against the drop. In the transient each ``stage1`` is
held at its operating level by a voltage source, whose current is the
integrator's drive. The detector deck then takes about two minutes.

Follower law from a step regulates the model low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: the model bench's comparison at tt (copies of its runs).
Seen: with the detector's exponential slope taken from a 40 mV step at
``gp`` (33 mV), the model's swing at ``out`` was 66.9, 65.7 and 68.4 mV p-p at
46, 215 and 1000 uA p-p, against 72.4, 74.0 and 77.0 mV from the transistors.
Cause: on the single bits of PRBS the peak follower charges less than its
law from a long step predicts. At the detector's balance amplitude (105 mV
p-p at ``gp``) the detector runs give 17 mV of ``pk - ref``, while the law
from the step gives 29 mV, so the model's loop closes at a smaller swing.
Fix: the slope is fitted so that the model's followers give the detector
runs' ``pk - ref`` at the balance amplitude (62 mV at tt). The swing at
``out`` then came out at 80 to 89 mV p-p, above the transistors.

Transistor swing still moving in the last pattern
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: the model bench's transistor transients at tt, swing taken pattern by
pattern, and the same levels in the model.
Seen: from the operating point at the mean photocurrent the transistors'
swing at 46 uA p-p goes 121, 76, 61, 62 and 72 mV over five patterns, and at
1 mA p-p 74, 65, 66, 73 and 77 mV. The model goes 179, 111, 77, 70 and 80 mV,
and 141, 109, 90, 86 and 89 mV. The last patterns therefore compare two
loops that have not settled, and the error at 1 mA p-p is about 1.3 dB.
Cause: the operating point with the bias enabled leaves ``vagc`` wherever the
integrator's finite gain puts it, and the model started from its own
different state, so the two loops began apart. With both started alike, the
follower slope fitted on the detector runs' ideal PRBS at ``gp`` (62 mV at
tt) still regulated the model about 15 % high, because the loop's ``gp``
carries the core's intersymbol interference, which the detector runs lack.
Fix: the transistors and the model both start in power-down with the light
on and wake as the sequencer drives them (bias two clocks after en,
precharge released at count 20), and the last of eight patterns is compared.
A probe run at tt then showed the two following the same path pattern by
pattern, with ``pk - ref``, the drop across the feedback and ``vagc``
within a few mV of each other. The follower slope is fitted on one more
whole-circuit run, at 100 uA p-p, which the comparison does not use (40.1 mV
at tt). The model's power-down state now starts with its mean follower at the
dark level of ``gp``. ``signoff sim signoff/savanna_rx.toml model --corner
CORNER`` then gave 0.524, 3.156, 0.931 and 0.421 dB at tt, ss_cold, ss_hot
and ff_hot, worst at 10 uA p-p everywhere. There both loops were still
acquiring in the eighth pattern at the slow corners (at ss_cold the
transistors went 104, 94 and 82 mV over the last three patterns and the
model 51, 50 and 57 mV). Runs of sixteen patterns at 10 uA p-p showed both
settled from about the eleventh, the transistors at 77.6, 72.1, 84.2 and
70.7 mV and the model at 75.1, 64.8, 76.3 and 67.9 mV. The 10 uA p-p level
therefore runs sixteen patterns, and the bench gives 0.287, 0.920, 0.862 and
0.359 dB.

CI time over its aim
--------------------

Run: ``.ci/run`` on a clean clone of commit 67b1f85 with an empty HOME, with
no other simulation on the machine.
Seen: 42.8 minutes of wall time and 254 CPU minutes on 8 cores, against the
30-minute aim. The run before the model, the synthesised sequencer in ``pd``
and the middle-level eye benches took 22 minutes and 112 CPU minutes.
Cause: the model bench runs four transistor transients and its block runs at
each corner (about 12 CPU minutes a corner), ``pd`` holds its step to 0.1 ns
for the kit cells' clock edges (about 13 CPU minutes at ff_hot), and the eye
benches at 10, 100 and 300 uA p-p add twelve transients.
Fix: three changes, recorded below. The eye benches and ``agcstep`` take a
300 ps step and ``func`` a 200 ps step, and ``agcstep`` starts first among
the project's benches. ``.ci/run`` on a clean clone of commit 56f511b then
took 30.5 minutes (spec group 28.8 minutes, about 220 CPU minutes), still
half a minute over the aim. The next ``.ci/run``, on commit 2238a7a with the
same benches and figures, took 26.4 minutes (spec group 24.9 minutes), so the
time of one run varies by about 12 % on this machine and the aim is not held
with margin. Over the same commits the model bench grew from
about 12.5 minutes a corner to 16 to 18, because its comparison now starts from
power-down and runs a sixteen-pattern transient at 10 uA p-p and a
calibration run (see "Transistor swing still moving in the last pattern").
It and ``pd`` (12.6 minutes on one core, with its 0.1 ns step) are the
largest runs left. A 0.25 ns step in ``pd`` ran in 2.3 minutes at ff_hot but
stopped with timestep too small at 1.31 us on the power-on reset's node
``top``, so it was not kept.

Largest transient step of the long benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/savanna_rx.toml BENCH --corner tt`` for ``eye1m``,
``eye2m``, ``eye10u``, ``eye100u``, ``eye300u``, ``agcstep`` and ``func``
(schematic), with the decks of commit 4b43e38 and with copies of them whose
largest step is 300 ps. The reference at 100 ps is the ``.ci/run`` of 67b1f85,
whose circuits, stimuli and post-processing are those of 4b43e38. The same
benches run at 100 ps repeat its figures exactly.
Seen: every deck had ``tran 100p T``, and ngspice then takes no step longer
than 100 ps. With ``tran 100p T 0 200p`` an eye bench stores 44,000 to 51,000
time points instead of 72,000 to 78,000. A step was accepted only if every
figure the bench prints agreed with the run at 100 ps: equal error counts, PWD
within 0.15 % absolute, figures in mV within 0.5 mV or 2 % and figures in us
within 2 %.

The main figures of the eye benches and ``func`` at tt are listed below.
Swing is peak to peak at ``out``, and errors and PWD are taken at the limiting
amplifier's decision in the last pattern.

=========  =====  ========  ======  =======  ==========  ========  ==========
Bench      Step   Swing     Errors  PWD (%)  Re-centred  Drift of  ``vagc``
           (ps)   (mV)                       PWD (%)     ``out``   settled
                                                         (mV)      (us)
=========  =====  ========  ======  =======  ==========  ========  ==========
eye1m      100    76.38     0       1.517    100         0.137     1.260
eye1m      200    76.39     0       1.511    100         0.137     1.260
eye1m      300    76.39     0       1.510    100         0.137     1.260
eye2m      100    57.98     18      100      100         0.0003    1.286
eye2m      200    57.94     18      100      100         0.0005    1.286
eye2m      300    57.96     18      100      100         0.0001    1.286
eye10u     100    82.99     0       0.610    0.034       2.630     3.729
eye10u     200    82.92     0       0.613    0.040       2.619     3.729
eye10u     300    82.91     0       0.602    0.044       2.617     3.729
eye100u    100    78.54     0       6.913    0.827       0.662     1.774
eye100u    200    78.49     0       6.867    0.825       0.662     1.774
eye100u    300    78.48     0       6.868    0.836       0.661     1.774
eye300u    100    78.34     0       5.446    0.662       0.571     1.389
eye300u    200    78.33     0       5.446    0.673       0.571     1.389
eye300u    300    78.34     0       5.444    0.665       0.571     1.389
func       100    72.09     0                            0.511
func       200    72.09     0                            0.509
=========  =====  ========  ======  =======  ==========  ========  ==========

The other printed figures moved less still. The eye openings in UI and the
error counts after re-centring did not change, the drift of ``vagc`` changed
by at most 0.002 percentage points and its final value by at most 0.17 mV,
and the peak of ``in`` in ``eye2m`` read 1815.1 mV at 100 and 200 ps and
1815.6 mV at 300 ps.

The figures of ``agcstep`` are given below for the worst of the three levels.
Of the per-level figures, the step at 10 uA p-p moved most (372.52 mV at
100 ps, 372.29 mV at 200 ps and 372.28 mV at 300 ps).

=========  =============  =============  ===================
Step (ps)  Overshoot (%)  Settling (us)  Drift before (mV)
=========  =============  =============  ===================
100        31.81          1.582          366.7
200        31.82          1.582          366.8
300        31.81          1.582          366.9
=========  =============  =============  ===================

The CPU times below are user seconds of the whole ``signoff sim`` (ngspice,
Icarus and post-processing). Other simulations shared the 8 cores, and runs
repeated at another time differed by up to 21 %. Each 300 ps run was
therefore started together with a 200 ps run of the same bench, and the
saving is taken from that pair.

=========  =======  =======  ===========  ===========  ==========
Bench      100 ps   200 ps   200 ps in    300 ps in    Saving of
           (s)      (s)      pair (s)     pair (s)     300 ps (%)
=========  =======  =======  ===========  ===========  ==========
eye1m      290      211      190          173          9.3
eye2m      277      243      191          175          8.5
eye10u     268      202      178          156          12.5
eye100u    256      230      207          184          11.2
eye300u    284      232      194          172          10.9
agcstep    1032     784
func       147      103
=========  =======  =======  ===========  ===========  ==========

Fix: the five eye benches and ``agcstep`` take the 300 ps step, which passed
the figure test on each and saves a further 9 to 13 % of the eye benches' CPU
time. ``agcstep`` at 300 ps took 585 s while up to four other simulations
shared the machine, and was not paired with a 200 ps run. ``func`` keeps
200 ps, because 300 ps was not tried on it. The rows of ``agcstep`` now come first among the project's rows in
``signoff/savanna_rx.toml``, because the sign-off command starts benches in
the order of their first row and its four runs, the longest of the spec group,
used to start near minute 23. Their effect is given at the head of this section.

Detector followers re-settling after the acquisition bleed
----------------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye1m --corner tt`` on the first
two-gear cut (extracted core, other blocks schematic).
Seen: ``vagc`` still moved 35 to 50 mV for 3.1 to 3.8 us after the shift into
the slow gear, with or without a charge kick on the holds when the bleed ended,
and with no acquisition bleed at all.
Cause: the followers approach their working point at the bleed's rate, about
50 mV/us, and precharge pulled all three holds 110 mV below it. ``ref`` on a
DC level recovered within about 2 us, while the peaks, charged only on their
bits, recovered later, so the detector read low for microseconds after the
release and the slow gear trimmed after it.
Fix: no acquisition bleed. During precharge the three holds are tied through
transmission gates to ``pset``, the source of a follower fifty times a hold
follower, so they leave precharge next to their working point. nMOS switches
alone did not pass the 1.1 V power-down level down to ``pset`` near 0.7 V, so
the gates are complementary. The narrow 0.3u bleeds carry more current than
their W/L says against a wide sink, by a factor of about 2.6 at tt and more at
ss_cold, so the preset sink is sized to place ``pset`` slightly below the
working point, from where the followers charge quickly.

vagc ripple from the shunt's gate capacitance
---------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye1m --corner tt`` on the first
two-gear cut.
Seen: 10.2 mV p-p of ``vagc`` over the last pattern at 1 mA p-p, against the
5 mV row, with the detector's output steady within 2 mV. The one-bit mean of
``vagc`` showed the same figure and followed the four-bit mean of
``tia_out`` (correlation 0.54 at zero lag).
Cause: the 160 um shunt's gate capacitance of about 250 fF couples the data
at ``tia_out`` into ``vagc``, which had 2 pF to ground.
Fix: 6 pF on ``vagc`` in the core. The same bench then gave 2.6 mV, and
0.7 mV with the final detector.

Overload path and peak loop pulling apart in the fast gear
----------------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml wake --corner tt`` and ``eye1m``
at tt and ff_hot on the cut with the overload trip switched by the gear.
Seen: ``ready_error_light_mv`` read 19.71 mV at tt against the 20 mV row, and
``vagc`` stood 15 to 35 mV from its final value at the gear shift. At 2 mA p-p
at ff_hot the output swing was 56 mV.
Cause: with its 56 mV trip the overload path stays on in the fast gear, because
the regulated drop at 1 mA p-p is 80 to 110 mV, and its 1:8 mirror outweighs
the threshold pair, so ``vagc`` sat where the drop met the trip rather than
where the amplitude met the threshold. The slow gear then trimmed the
difference for 2 to 3 us, which moved the output level through ``ready``.
Attempts: (1) the trip raised at the end of precharge instead of at the gear
shift left the threshold pair fully unbalanced at the release, because the
peaks leave precharge at ``ref``, and its zero resistor dropped ``vagc`` by
about 110 mV at once (``eye1m`` at tt, 3.9 us to settle). (2) 100 fF kicks
from the inverted precharge onto both peaks at the release put the detector
near its balance there. (3) Running the pair at a tenth during precharge let
the overload path overshoot to 1.05 V at ff_hot, against a final 0.84 V, and
made 11 errors after ``ready`` (``eye1m`` at ff_hot), so it was dropped.
Fix: attempts (1) and (2) with the pair at full strength. The trip is 56 mV
during precharge and about 170 mV from the release on, set by a 22 kohm
resistor in series with Rtrip that precharge shorts, so the rectifier and its
40 uA are the same in both cases. ``ready_error_light_mv`` then read 13.3 mV
at tt.

Gears with different balance points
-----------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye1m --corner tt`` with the
gear patch of ``tests/faults/gear_stuck_fast.patch`` applied and without, and a
DC sweep of ``agc_amp`` with the peaks forced against ``ref`` and ``stage1``
held at the mirror's level, in each gear at the four corners.
Seen: the fast gear regulated at 124 mV p-p at ``out`` with ``vagc`` at
1014.9 mV, the slow gear at 163 mV p-p and 980 mV, so every shift started a
slow trim. Neither a capacitor on ``stage1`` nor the fast release switched off
moved the fast gear's figure.
Cause: the first gear split each side's current in a 1:9 cascode splitter with
its gate 0.15 V below ``vdd``. At tt ``stage1`` sits only 60 mV above the
splitter's source, so the unit cascode was in triode in the slow gear and
passed less than its share. A lower gate starved the pair itself at ff_hot,
where ``ref`` sits near 0.86 V. After the split moved into the drains, the DC
sweep still gave 32 mV in the slow gear against 43 mV in the fast gear at
ff_hot: the rectifier mirror of the overload path, 2 um long with ``ox`` at
34 mV, leaked about 70 nA into ``stage1``, a share of the slow gear's few
hundred nA.
Fix: every input device of the threshold pair is split 1:9 by fingers, and the
nine-finger part's drain is switched between the integrator and ``vdd`` by
0.5 um pMOS switches. The rectifier diode and its 1:8 mirror are 8 um long. The
DC sweep then gives 43.0 and 42.9 mV at tt, 38.7 and 39.9 mV at ss_cold,
46.4 and 45.6 mV at ss_hot and 43.1 and 38.9 mV at ff_hot (fast and slow
gear). With ``stage1`` held at fixed levels rather than at the mirror's, the
two gears still balance 7 to 17 mV apart, which the entry "Output level at
ready after the gear shift" takes up.

Fast gear starved at ss_cold
----------------------------

Run: DC sweeps of ``agc_amp`` in each gear at the four corners (schematic),
the peaks forced against ``ref``, once with ``stage1`` held at the servo
level of the model bench and once with the loop closed (the balance is the
``pk - ref`` where ``vagc`` crosses mid-supply), an operating point in the
fast gear at ss_cold, and the model bench's balance figures of the
``.ci/run`` of f6af852.
Seen: at ss_cold the fast gear balanced at 6.3 mV against 44.5 mV in the slow
gear (the model bench: 6.43 and 44.41 mV), while the other corners gave 38.5
to 43.2 mV in the fast gear. In the fast gear at ss_cold ``da`` sat at 0.36 V
and ``db`` at 0.19 V, with ``stage1`` at 0.65 V and ``mirror`` at 0.63 V.
Cause: the 2u pMOS switches that carry the nine-finger current into
``stage1`` and ``mirror`` have only 0.63 to 0.65 V of gate drive at ss_cold,
so they dropped 0.3 to 0.45 V and pushed the nine-finger devices into triode,
unequally on the two sides.
Fix: the two switches are 8u wide. The sweep with ``stage1`` held then gives
38.2 mV in the fast gear at ss_cold, the fast gear's figures at the other
corners moved by 1.5 mV or less, and the slow gear's did not move. On its own,
on the sequence and precharge of f6af852, the change gave 24.0 and 20.2 mV
of ``ready_error_light_mv`` in ``wake`` at tt and ss_cold, 8.33 dB in
``model`` at ss_cold and 5.66 us of ``agc_settle_us`` in ``eye10u`` at
ss_cold (single benches, schematic), so the misses of ``model_agreement`` and
``agc_ready_10ua`` at ss_cold do not come from this balance alone.

Gears balanced with ``stage1`` and ``mirror`` at one level
-----------------------------------------------------------

Run: the closed-loop DC sweep of the entry above, and single ``wake`` and
``model`` benches on copies with ``agc_amp`` changed as named (schematic).
Seen: the fast gear balances 6 to 12 mV below the slow gear (40.3 against
50.1 mV at tt) because the mirror carries a tenth in the slow gear, so
``mirror`` rises 77 to 104 mV above ``stage1``, whose level the output
device sets at 10 uA, while it sits 30 to 54 mV below it in the fast gear.
Attempts: (1) The integrator's sink geared with the pair, 11.2 uA in the fast
gear and 1.2 uA in the slow gear and in precharge, brought the gears within
1.2 to 1.8 mV, but at each shift ``stage1`` must rise by the output device's
gate drive for a tenth of its current, and ``vagc`` rose with it to its
ceiling: ``wake`` gave 44.6 mV at tt, and ``model`` at tt compared 17.7 mV
p-p at 46 uA p-p with ``vagc`` at 1054 mV. A 4 uA slow sink gave 14.9 mV at
tt in ``wake``. (2) The mirror split 1:9 by fingers like the pair, the
nine-finger part's gates taken from ``mirror`` to ``vdd`` in the slow gear by
a transmission gate and a pull-up, balanced within 1.7 to 2.7 mV, and gave
7.8, 18.4, 16.8 and 23.2 mV in ``wake`` at tt, ss_cold, ss_hot and ff_hot, and
6.29 dB (tt) and 1.04 dB (ff_hot) in ``model``. At ff_hot the fast gear still
left ``vagc`` near 810 mV at the shift against about 860 mV where the slow
gear settles, so the gears' levels differ by more than the pair's balance.
Fix: neither kept. The gears keep the finger split of the pair alone.

Control range at 2 mA p-p at ss_cold (open)
-------------------------------------------

Run: a DC sweep of the schematic core with ``vagc`` held 56 mV below ``vdd``
at ss_cold, photocurrent from 0.1 to 2.2 mA, with the shunt at 160, 320, 480
and 640 um.
Seen: the swing at ``tia_out`` between the two levels of 2 mA p-p
(0.17 and 2.17 mA) is 112, 89, 78 and 72 mV, against about 50 mV that the
loop regulates to at ss_cold.
Cause: at ss_cold the shunt conducts in saturation with its gate near
``vdd`` and its source at ``tia_out`` near 0.45 V, so its swing falls only
with the square root of its width.
Fix: not made. A shunt of several mm would be needed, whose capacitance the
input cannot carry. ``vagc`` sits on its ceiling at 2 mA p-p at ss_cold, and
the stretch row ``vagc_margin_2ma`` stands in ``signoff/pending``.

Output level at ready after the gear shift
------------------------------------------

Run: ``signoff run signoff/savanna_rx.toml --only spec`` of commit b5e42ce,
and ``signoff sim signoff/savanna_rx.toml wake`` at the corners named on
copies with other sequence counts (extracted core, other blocks schematic).
Seen: ``ready_error_light_mv`` reads 23.1 mV at tt against the 20 mV of
``wake_settled``, and 15.5, 13.1 and 3.3 mV at ss_cold, ss_hot and ff_hot.
The pattern mean of ``out`` falls by about 23 mV over the 3 us after
``ready`` while ``vagc`` trims 16 mV lower and ``det`` rises from 40 to
50 mV.
Cause: the threshold pair balances at a higher mean of the peaks in the slow
gear than in the fast gear. A DC sweep of agc_amp with the peaks forced
against ``ref`` and ``stage1`` held at 0.75 V gives 42.5 mV in the fast gear
and 53.3 mV in the slow gear at tt, and the balance moves by 12 to 22 mV for
each 0.2 V of ``stage1``, whose level follows ``vagc`` because the output
device leaves saturation near the top of its range. So the slow gear starts
a trim of 2 to 3 us at the shift, and the output level moves through
``ready``. Attempt (5) below shows that at tt the larger share comes from the
coupling capacitors instead.
Attempts: (1) precharge ending at count 14 gave 17.9 mV at tt and 25.1 mV at
ss_cold. (2) Precharge ending at count 12, the shift at count 30 and
``ready`` at count 36 gave 1.9 mV at tt and 0.2 mV at ss_cold, but 20.4 mV at
ss_hot and 37.4 mV at ff_hot. (3) The pair at a tenth during precharge gave
13.3 mV at tt and 11 errors after ``ready`` at ff_hot. (4) A threshold pair
that divides each side's mirrored current 1:9 at the mirror outputs, with
every diode carrying its side's whole current in both gears, balanced within
1.1 mV between the gears at tt, ss_cold and ss_hot and 5.4 mV at ff_hot in
the same DC sweep, but gave 23.0 mV at tt, 20.0 mV at ff_hot, 15.5 mV at
ss_hot and 7.4 mV at ss_cold in ``wake``. Its balance still moves with
``stage1`` in both gears, from 46.6 to 30.1 mV between 0.6 and 0.95 V at tt,
and at ff_hot ``stage1`` sits near 1 V, where the loop regulated at a peak
excess of 10 to 15 mV, 72 mV p-p at ``out``, and took 3.9 us to settle
(``eye1m`` at ff_hot), so it was not kept. (5) The one-finger parts of
side A widened to 1.15 um against 8.85 um, which brings the two gears within
1.4 mV at tt and 1.2 mV at ss_hot in the DC sweep, gave 23.8 mV at tt,
13.3 mV at ss_cold, 14.7 mV at ss_hot and 3.2 mV at ff_hot: the miss at tt
does not come from the gears. The window of ``wake`` is the pattern that ends
at ``ready``, and it starts 46 ns before the end of precharge, so it holds
most of the 0.5 us decay of the offset that the coupling capacitors catch
when ``vagc`` moves after the release. (6) Attempt (5) with precharge ending
at count 12, the shift at 30 and ``ready`` at 36, which moves that decay out
of the window, gave 1.6 mV at tt and 7.5 mV at ss_cold, but 18.3 mV at ss_hot
and 37.2 mV at ff_hot, and 49 errors after ``ready`` in ``eye100u`` at
ss_cold.
(7) The pair geared by its tail and Rthr with cascoded inputs (see "Threshold
pair geared by its tail") gave 24.7 mV at tt, 7.9 mV at ss_cold, 17.2 mV at
ss_hot and 2.4 mV at ff_hot. (8) The same with precharge ending at count 12,
the shift at 30 and ``ready`` at 36 gave 2.6 mV at tt but 39.3, 30.3 and
36.4 mV at ss_cold, ss_hot and ff_hot, because at those corners the overload
path had not settled ``vagc`` by count 12. The waveforms of (7) show the
share at tt that the gears do not explain, which has its own note below
("Precharge acquisition cycling against the threshold pair").
Fix: the precharge of "Precharge acquisition cycling against the threshold
pair", attempt (6), on the counts 20, 32 and 35; the gears are unchanged.

Threshold pair geared by its tail
---------------------------------

Run: DC sweeps of ``agc_amp`` with the peaks forced against ``ref`` and
``stage1`` held, and ``signoff run signoff/savanna_rx.toml --only spec`` on a
copy of commit 1676696 with the changed ``agc_amp`` (schematic, every block).
Seen: a threshold pair whose tail is ten units with nine switched off in the
slow gear, whose Rthr rises tenfold in the slow gear, and whose input devices
are cascoded from a bias that follows ``ref``, balanced within 0.2 to 3.9 mV
between the gears (7 to 17 mV before), and its balance moved 15 to 30 mV for
each volt of ``stage1`` (about 60 mV before). The whole run gave
``step_up_time`` of 3.26 us with 132 errors at tt and misses at two more
corners, ``model_agreement`` of 3.21 dB at ss_cold and ``agc_ready`` still
above 1.745 us.
Cause: at a large excess of the peaks the slow gear slewed ``vagc`` about twice
as fast as the finger split, so after a step to 1 mA p-p ``vagc`` overshot
its level by about 125 mV while the holds drooped at 50 mV/us, and the
coupling offset that followed closed the decision.
Fix: not kept. The finger split stays.

Precharge acquisition cycling against the threshold pair
--------------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml wake`` at tt and ss_hot on copies
of commit 1676696 with ``agc_amp`` changed as named, with ``vagc``, the
peaks, ``ref``, ``gp``, ``gn`` and the gain stage's gates saved (schematic).
Seen: over the last 0.3 us of precharge at tt, ``vagc`` swings between 867 and
1146 mV with a period of about 0.45 us, and the pattern mean of ``out`` stays
about 20 mV above its final level for about 1 us after the release.
Cause: during precharge the overload path, whose zero resistor turns each
burst of its 40 uA into a step of ``vagc``, pulls against the threshold pair
at full strength, whose peaks sit at ``ref``. The coupling capacitors catch
``tia_out`` wherever that cycle stands at the release, and the offset decays
at their 0.5 us.
Attempts: (1) the overload pull cut to 10 or 5 uA in precharge left ``vagc``
short of its level at the release (217 and 188 mV). (2) The zero resistor
shorted in precharge held ``vagc`` at its ceiling. (3) The pair at a tenth in
precharge gave 17.6 mV at tt and 4.8 mV at ff_hot, but about 30 mV at ss_hot,
where ``vagc`` overshot to 1117 mV and the weak pair had not brought it back
by the release, also with 5 and 7.5 um precharge shorts in the gain stage.
(4) The drop low-pass shortened to about 40 ns in precharge, with the pair at
a tenth there, on the finger-split pair: a whole ``--only spec`` run gave
``wake_settled`` of 8.3, 16.6, 16.2 and 19.8 mV at tt, ss_cold, ss_hot and
ff_hot, but 8 errors in ``long_runs_1ma`` at ff_hot and ``model_agreement`` of
10.1 dB at ss_cold. (5) Attempt (4) with the precharge trip at 63 mV gave
0.17, 18.9, 13.7 and 18.5 mV in ``wake``, 2 errors at 1 mA p-p in ``cid`` at
ff_hot and 11.8 dB in ``model`` at ss_cold (single benches). (6) Attempt (5)
with the 8u gear switches of "Fast gear starved at ss_cold", and the model
following the pair at a tenth and the shorter low-pass in precharge: a whole
``signoff run signoff/savanna_rx.toml --only spec`` of commit c9a62b4
(extracted core, other blocks schematic) gave ``wake_settled`` of 1.10,
18.65, 13.44 and 19.12 mV at tt, ss_cold, ss_hot and ff_hot.
Fix: attempt (6). ``wake_settled`` is met at the four corners, with 0.9 mV of
margin at ff_hot and 1.3 mV at ss_cold. In the same run ``long_runs_1ma``
makes 2 errors at ff_hot (one in the 72 ones, one in the 40 bits after); on
f6af852 it made none, with ``out`` falling over the ones to 999.1 mV against
1000.6 mV here and ``vagc`` 2 to 6 mV higher, so that run sits at the edge of
the decision's baseline wander. Attempts (4) to (6) made 8, 2 and 2 errors
there, and the row stands in ``signoff/pending``. ``model_agreement`` rose to
6.72 dB at tt and 10.84 dB at ss_cold, and ``agc_ready_100ua`` and
``agc_ready_300ua`` now miss at tt (4.91 and 3.65 us) and are met at ss_hot
and ff_hot, and at ss_cold at 100 uA p-p; see "Fast gear overshooting at
middle levels".

Fast gear overshooting at middle levels
---------------------------------------

Run: the model bench's transistor transients of ``signoff run
signoff/savanna_rx.toml --only spec`` of commit c9a62b4 and of the
``.ci/run`` of f6af852 (extracted core, other blocks schematic), ``vagc`` and
``out`` in windows of 0.1 us.
Seen: at 46 uA p-p at tt, from the release at 1.43 us the fast gear lifts
``vagc`` at about 0.5 V/us from 716 mV. The swing at ``out`` reaches the
regulated 150 mV near 1.7 us, but ``vagc`` goes on to 1042 mV by the shift
at 2.05 us, where ``out`` swings 24 mV p-p. The slow gear then trims from
940 mV and is still at 941 mV with 55 mV p-p in the comparison window; the
model settles at 871 mV and 118 mV p-p. On f6af852 the same path rose to
942 mV and the slow gear trimmed from 879 mV (0.43 dB at tt). At ss_cold the
model, not the transistors, runs to its ceiling (1133 mV and 42 mV p-p
against 1035 mV and 148 mV p-p).
A rerun of the 46 uA p-p transistor deck at tt with the holds saved, and a
model run of the same stimulus with its detector recorded, show the
transistors' mean peak 70 to 77 mV above ``ref`` from the release to the
shift, drooping about 32 mV/us after it, where the model holds 52 to 55 mV and
droops about 12 mV/us: the model's follower law, fitted at the balance
amplitude, reads the large swing just after the release about 20 mV low.
Cause: the peaks' holds droop at about 45 mV/us. Once the swing falls, the
held peaks stay above the threshold for as long as their excess takes to
droop, and the fast gear integrates at its full rate through that time. The
depth of the overshoot depends on where ``vagc`` and the holds stand at the
release, which the precharge sets. The model's rate tables are static and
its followers are fitted on the slow gear at the balance amplitude, so it
does not follow this path.
Fix: the acquisition bleed of the next entry, which lets the holds droop
about eight times faster in the fast gear, together with the other two
changes named there.

Output level at ready depending on the data phase
-------------------------------------------------

Run: the ``eyelevel`` bench of ``benches/outside_ci.toml`` (the deck of
``eye100u`` with the light of ``build/stim/light_level``) through ``signoff
sim``, with ``tools/prbs.py --seed`` changed and the errors counted at the
decision from ``ready`` on, at tt and at tt with 1.14 V and -40 C. The first
row is commit e842da5 with the extracted core, the others are copies of it
with the changes named, with the core from its schematic. A seed moves only
the phase of PRBS7, and with it the bits that the coupling capacitors hold
when precharge ends.
Seen: the table gives the errors after ``ready`` and the output level at
``ready`` as the wake bench takes it (the pattern mean of ``out`` ending at
``ready`` against the one ending 3 us later), in mV.

=============================  ==========  ==========  ==========  ===========  ===========  ==========
Design                         100 uA tt   100 uA tt   100 uA tt   100 uA 1.14  100 uA 1.14  46 uA tt
                               seed 127    seed 113    seed 16     V -40 C,     V -40 C,     seed 14
                                                                   seed 127     seed 100
=============================  ==========  ==========  ==========  ===========  ===========  ==========
e842da5 (extracted core)       0, 30.1     87, 81.8    0, 2.0      103, 38.5    241, 39.1    0, 41.7
(1) acquisition bleed          0, 10.0     4, 101.2    0, 23.6     0, 20.0      0, 14.5      0, 4.9
(2) (1) and overload at 1:4    0, 34.0     0, 4.3      0, 6.4      0, 30.2      0, 61.4      0, 18.1
(3) (1) and 160 ns low-pass    0, 3.0      0, 41.7     0, 0.8      0, 1.7       0, 3.7       0, 18.7
(4) (2) and 0.2 us coupling    0, 14.3     0, 1.3      0, 1.9      0, 13.0      0, 22.0      0, 6.6
(5) (1) and 0.1 us coupling    0, 6.8      0, 12.2     0, 4.9      0, 14.2      0, 10.2      0, 5.9
(6) (2) and 0.1 us coupling    0, 6.0      0, 3.7      0, 1.5      0, 5.2       0, 9.3       0, 1.0
=============================  ==========  ==========  ==========  ===========  ===========  ==========

On e842da5 with the core from its schematic, seed 113 at tt gave 351 errors
and 94.9 mV, so the schematic rows are compared with each other and not with
the first row.
Cause: three things set the level in the window that ends at ``ready``, which
starts just before the release. (a) The fast gear overshot (the entry above),
by an amount that depended on where the precharge left ``vagc``. (b) During
precharge the overload path ran a cycle of about 0.3 us between 0.6 and
1.1 V of ``vagc``, because its 1:8 pull through the integrator's zero made a
step of up to 2 V against the steep drop of the shunt near its threshold, so
``vagc`` left precharge wherever the cycle stood. (c) The coupling
capacitors caught ``tia_out`` averaged over about six bits at the release,
and any move of ``tia_out`` after it, as offsets that decayed at 0.5 us,
through the whole window.
Fix: design (6), with the overload mirror at 1:4 during precharge only.
Three matched 0.3u/3u sinks bleed the holds by about 0.72 uA each in the fast
gear and in precharge, switched at their gates from the gear (``agc_peak``,
drawn in the core). The overload path pulls through half its mirror during
precharge and through all of it after the release (``agc_amp``), because
with 1:4 throughout a step from 5 uA to 1 mA p-p took 1.42 us to its last
error at ss_cold and ss_hot, against 1.25 and 0.41 us with the switched half
(``steps``, ``signoff sim`` on copies of 77b268a, extracted core). A 25 kohm
rppd beside each 100 kohm bias resistor, switched by the gear, sets the
coupling to about 0.1 us in the fast gear (``gain_stage``).
The 0.1 us high-pass lets the data's baseline wander during the fast gear,
which the peak detector reads, and the threshold pair balances 6 to 12 mV
lower in the fast gear than in the slow gear (the model bench's DC sweep), so
``vagc`` still trims after the shift. Near the top of its range at ss_cold
the fast gear also leaves a large error current, whose share through the
integrator's zero falls away at the shift, so ``vagc`` steps down by 51 mV
there at 100 uA p-p, against 13 mV at tt (``eye100u`` in the ``.ci/run`` of
d723980, extracted core), and recovers over some microseconds. That trim moves the output
level after ``ready`` by up to about 20 mV at ss_cold at 100 uA p-p, and
``agc_ready_100ua`` and ``agc_ready_300ua`` still miss. The figures of the
design as committed are in the datasheet and in ``signoff/pending``.

Dark offset spread after the acquisition bleed
----------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml offset --corner tt`` (30
mismatch samples, extracted core) on commit e842da5, on copies of it with
only the ``gain_stage`` change or only the ``agc_peak`` change of the entry
above, and on 77b268a with both.
Seen: the sigma of the dark output level read 3.71, 4.32, 4.68 and 5.14 mV,
against 6.667 mV for the row.
Cause: none found in the circuit. Every device added is off in the dark in
the slow gear, where the level is read, and each half of the change alone
moved the figure. Adding devices moves the mismatch draws of the fixed seeds
onto other devices, and 30 samples give sigma to within about 13 % (one
standard error), so the four figures are read as four draws of a sigma near
4.5 mV.
Fix: none. The row is met, with 4.20 mV and 2.5 mV of margin in the
``.ci/run`` of d723980, whose added overload half moved the draws once more.
The detector threshold's reported sigma read 9.44 mV in the ``.ci/run`` of
2f87c5b and 12.2 mV in that of d723980.

CI over 200 CPU-minutes on this machine
---------------------------------------

Run: ``.ci/run`` on clean clones of commits b94452d, 65695ed and 6e818bf,
each with an empty HOME and no other simulation on the 8-core machine.
Seen: 202.5, 200.3 and 230.2 CPU-minutes, against the plan's 200; 65695ed
and 6e818bf have the same benches. The same circuit
and benches took 145.1 to 167.3 CPU-minutes on an earlier machine, with an
identical ``values.csv``.
Cause: the machine's speed, not the project's work. One ``eye100u`` run at
tt alone took 218.6, 311.1 and 260.2 CPU-seconds on the same deck within two
hours (``signoff sim``, extracted core), and eight at a time took 252.6 on
average against 218.6 alone in the same hour.
Fix: in part. ``eye100u``, ``eye300u``, ``pd`` and ``offset`` take a looser
reltol where every printed figure stayed within the tolerances of the
README's section "CPU time" (section 5.2 there), about 3 % of the work at
tt. Seven simulations at a time in place of eight (``.ci/run`` of 68c790f)
took 219.8 CPU-minutes and 35.1 minutes and was not kept. ``ci_minutes``
stayed in ``signoff/pending`` until the ``.ci/run`` of dcc2044, which took
141.1 CPU-minutes on a later machine (README, section "CPU time").

Output level at ready between 15 and 35 uA p-p at ss_cold
---------------------------------------------------------

Run: the ``eyelevel`` deck of ``benches/outside_ci.toml`` through ``signoff
sim`` at ss_cold, seed 127, one copy of the deck for each level, on copies of
a25b503 with ``agc_amp`` changed as named (extracted core, other blocks
schematic), with ``vagc``, ``stage1``, the integrator's zero, the peaks and
the overload path's nodes saved.
Seen: the output level at ``ready`` lay 31.7 mV from its value 3 us later at
25 uA p-p and 27.8 mV at 30 uA p-p. At 20 uA p-p ``vagc`` stayed near 0 V
through precharge while the drop across Rf read 90 to 120 mV in its
low-pass, against 180 to 220 mV at 40 uA p-p, where ``vagc`` reached 0.9 V
before the release. In the fast gear the pair was nearly saturated, the
zero stood 0.43 V above ``stage1``, and ``vagc`` rose at about 0.8 V/us. At
the shift it fell by 0.1 to 0.3 V and the slow gear then lifted it at 0.07
to 0.1 V/us, with the mean of the peaks 100 to 165 mV above ``ref``.
Cause: the overload path pulls in proportion to the drop's excess over its
trip. At 20 to 35 uA p-p that excess is small, so its 1:4 pull, first
spent bringing ``stage1`` down from ``vdd``, left ``vagc`` in the band below
the shunt's threshold at the release, about 1.0 V at ss_cold. The fast gear
could not cross that band in its 0.62 us, and whatever current it still
carried at the shift dropped away through the integrator's zero.
Attempts: the table gives the level at ``ready`` over the largest wander
after it, in mV. A dash marks a level that was not run.

==========================================  =======  =======  =======  =======  =======  =======
Design                                      15 uA    17.5 uA  20 uA    25 uA    30 uA    35 uA
==========================================  =======  =======  =======  =======  =======  =======
a25b503, 63 mV trip                         1.4      --       5.3      31.7     27.8     8.5
                                            2.7               26.0     47.6     33.0     25.6
(1) 40 mV trip                              --       --       30.5     17.6     --       --
                                                              33.6     26.3
(2) 30 mV trip                              --       --       23.4     13.2     --       --
                                                              28.0     21.5
(3) half of Rzero shorted in the fast gear  --       --       --       41.7     --       --
                                                                       42.2
(4) the shift at count 34                   --       --       --       38.5     --       --
                                                                       49.7
(5) (1) and (3)                             1.1      --       38.0     0.3      13.9     13.7
                                            11.7              28.6     9.9      13.3     12.4
(6) (2) and (3)                             17.1     30.0     9.7      4.8      9.5      8.6
                                            14.6     24.8     12.5     12.8     11.9     12.1
(7) (6), Rzero halved in precharge too      --       29.8     --       --       --       --
                                                     25.5
(8) (6), overload mirror 1:8 throughout     18.1     --       10.3     --       --       --
                                            13.4              11.6
==========================================  =======  =======  =======  =======  =======  =======

Design (6) read 34.2 mV at 18.5 uA p-p and 0.5 mV at 16 uA p-p. An ideal
switch that held the integrator's zero at 0.62 V in power-down, tried on (6)
to remove the travel of ``stage1`` from ``vdd``, gave 27.8 mV at 15 uA and
2.6 mV at 17.5 uA p-p: it moved the band of the miss to a lower level rather
than closing it.
Fix: design (8). The overload trip is 30 mV during precharge and its mirror
is 1:8 throughout, and the fast gear shorts the half of Rzero at
``stage1``, so the shift steps ``vagc`` by 0.4 of the zero's share where the
whole resistor gave 0.9 of it. The same deck on the circuit of commit
e9df248 read 15.6,
3.9, 10.2, 18.1, 18.1, 18.4, 15.5, 12.3 and 13.4 mV from 13 to 17 uA p-p in
steps of 0.5 uA at ss_cold, and 10.9 and 12.1 mV at 14 and 17 uA p-p at tt
with 1.14 V and -40 C. There ``vagc`` still crosses the band below the
shunt's threshold in the slow gear after ``ready``, so the margin to 20 mV
is smallest in that band. That sweep ran seed 127 alone; with seeds 16 and
64 the level at ``ready`` misses 20 mV in the band (entry "Output level at
ready at 13 to 17 uA p-p at ss_cold, depending on the data"). The figures of
the design as committed are in the datasheet and in the README.

Overload path leaking during 72 ones at 1 mA p-p at ff_hot
----------------------------------------------------------

Run: the ``.ci/run`` of e9df248, and ``signoff sim signoff/savanna_rx.toml
cid --corner ff_hot`` on copies of a25b503 and e9df248 with the changes
named, with ``vagc`` and the overload path's nodes saved (extracted core,
other blocks schematic).
Seen: ``long_runs_1ma`` made 3 errors at ff_hot, two at the end of the 72
ones and one after them, where a25b503 made none. Over the ones the drop's
low-pass rose from about 105 to 150 mV, ``ox`` to 0.15 V, and ``vagc`` rose
by 22 mV, from a level 3 to 5 mV above a25b503's. The 30 mV precharge trip
alone and the half of Rzero alone each made no error, both together made 2
and, with the 1:8 mirror throughout, 3, and a third of Rzero shorted in
place of half made 1.
Cause: the trip after the release, near 175 mV at tt, sits only about 25 mV
above the drop that a run of 72 ones at 1 mA p-p reaches at ff_hot, so the
rectifier conducts in weak inversion over the run. The changes of the entry
above leave ``vagc`` a few mV higher when the run starts, and the decision at
the end of the run had no more margin than that.
Fix: Rtrip2 lengthened from 111 to 122 um, which lifts the trip after the
release to about 190 mV. ``cid`` at ff_hot then made no error, and ``steps``
at ss_cold gave 1.28 us to the last error after the step to 1 mA p-p
against 1.26 us.

Output level at ready at 13 to 17 uA p-p at ss_cold, depending on the data (open)
----------------------------------------------------------------------------------

Run: ``signoff sim signoff/savanna_rx.toml eye15u5s16`` and ``eye15u5s64``
at ss_cold on 139711d, and the ``eyelevel`` deck of
``benches/outside_ci.toml`` through ``signoff sim``, one copy of the deck for
each level and PRBS seed, at ss_cold from 13 to 17 uA p-p with seeds 16 and
64 (extracted core, other blocks schematic). The attempts below ran the same
benches, and the CI eye benches at the corners named, on copies of 139711d
with ``agc_amp`` changed as named, with ``vagc``, ``stage1``, the
integrator's zero, the peaks, ``ref`` and the overload path's nodes saved.
Seen: the output level at ``ready`` lay 28.3 mV (seed 16) and 22.9 mV (seed
64) from its value 3 us later at 15.5 uA p-p, against 20 mV, with no
decision error after ``ready``. Seed 127, the only data phase that the sweep
of the entry "Output level at ready between 15 and 35 uA p-p at ss_cold" ran
in this band, read 18.4 mV there. Over the band, in mV:

===========  =====  =====  =====  =====  =====  =====  =====  =====
Seed         13     14     14.5   15     15.5   16     16.5   17
===========  =====  =====  =====  =====  =====  =====  =====  =====
16           11.2   6.9    18.5   27.0   28.3   25.9   24.4   22.5
64           13.0   9.5    18.0   23.6   22.9   19.3   16.9   16.5
===========  =====  =====  =====  =====  =====  =====  =====  =====

Cause: during precharge the overload path lifts ``vagc`` mostly through the
zero's share of its current, about 17 uA through the 51 kohm of Rzero at the
release at 15.5 uA p-p. At the release that share goes, and ``vagc`` falls
from about 1.05 V to about 0.76 V. The fast gear then climbs at 0.6 to
0.7 V/us, because the mean of the peaks stands only about 55 mV above the
pair's balance and the pair gives about a third of its tail. It reaches
0.95 to 0.97 V at the shift with several uA still in the integrator, and the
shift drops 0.4 of that current's share of Rzero, to 0.88 to 0.90 V. The
slow gear lifts the last 0.1 V after ``ready``. How much of the climb falls
inside the pattern that ends at ``ready`` depends on the bits held at the
release.

Attempts: the table gives the level at ``ready`` in mV at 15.5 uA p-p at
ss_cold for seeds 16 and 64, and what the change did to other rows, with the
figure before the change in brackets. The 1 mA p-p figures come from
``eye1m`` or from the ``eyelevel`` deck at 1 mA p-p with seed 127, which is
the same stimulus. "Split 1:9" keeps a tenth of Rzero in the fast gear, so
that the zero's share is the same on both sides of the shift. "15 mV trip"
halves Rtrip, and the 20 mV trip of (14) takes a third off it. In (8) to
(14) and in the 300 uA p-p and tt runs of (4), Rtrip2 also took the
difference, so that the trip after the release stays
near 190 mV rather than about 175 mV; the other runs of (4), and (7), kept
Rtrip2.

=============================================  ===========  ==============================================
Design                                         15.5 uA      Other rows
=============================================  ===========  ==============================================
139711d                                        28.3, 22.9   --
(1) split 1:9                                  22.7, 16.4   ``ready_level_1ma`` ff_hot missed, 21.0 (16.8)
(2) split 1:4                                  25.4, 19.1   not run
(3) (1), the split also in precharge           19.3, 17.1   ``eye1m`` ff_hot 382 errors after ``ready``,
                                                            ``vagc`` at 1.23 V in precharge
(4) (1), 15 mV trip                            3.4, 12.7    ``ready_level_1ma`` missed, ff_hot 21.0
                                                            (16.8), tt 25.2 (15.8); ``ready_level_300ua``
                                                            ff_hot missed, 20.8 (14.8); 13 uA p-p 18.6
                                                            with seed 16
(5) (1), overload mirror 1:16                  13.5, --     ``level_wander_1ma`` ff_hot 18.5 (4.0), swing
                                                            101 mV (123)
(6) (4), overload mirror 1:16                  --           ``eye1m`` ff_hot 88 errors after ``ready``
(7) split 1:4, 15 mV trip                      16.9, 20.7   ``ready_level_1ma`` ff_hot missed, 20.1
(8) 15 mV trip alone                           23.1, 25.9   --
(9) split 3:7, 15 mV trip                      19.8, 22.9   not run
(10) (4), pair devices 1 um long               3.1, --      ``ready_level_1ma`` ff_hot missed, 22.4
(11) (4), 80 fF from slow's inverse to stage1  6.3, 2.7     ``agc_ready_100ua`` tt missed, 1.88 us (1.62)
(12) (4), 40 fF from slow's inverse to stage1  3.0, 7.0     ``agc_ready_100ua`` and ``agc_ready_300ua``
                                                            ss_hot missed, 1.75 us (1.65, 1.62);
                                                            ``ready_level_1ma`` ff_hot 19.6 (16.8)
(13) (4), half of Rzero while ``vagc`` falls   6.6, 16.3    seed 127 17.6 (18.4); ``ready_level_100ua``
                                                            ss_hot 19.0 (12.6), tt 7.9 (1.9);
                                                            ``ready_level_1ma`` tt 17.9 (15.8), ff_hot
                                                            17.7 (16.8); ``ready_level_300ua`` ss_hot
                                                            17.8 (15.0), ff_hot 17.1 (14.8)
(14) (13), 20 mV trip                          15.9, 19.0   ``ready_level_100ua`` ss_hot 16.2 (12.6)
=============================================  ===========  ==============================================

The split keeps a rising ``vagc`` where it is at the shift, but the same
step, 0.4 of the zero's share, is what lifts a falling ``vagc`` at the middle
and high levels, where the fast gear lands below the slow gear's level (1 mA
p-p at ff_hot: 0.807 V against 0.840 V on 139711d, 0.796 V against 0.841 V
with (4)). Without the step the pattern that ends at ``ready`` holds more of
the descent. The capacitor of (11) and (12) lifts ``vagc`` at the shift
whatever its direction, by about 10 mV for 40 fF, and where the fast gear
lands on the final value, at tt and ss_hot, that lift alone moves ``vagc``
out of the 1 % band after the shift. (13) makes the fast gear act on the
direction of travel: a comparator on the drop across the tenth of Rzero (an
8u/2u nMOS pair on 2.5 uA, with about 3 mV of threshold from a source
resistor) opens the short across the next four tenths while ``vagc`` falls,
so a falling ``vagc`` keeps half of Rzero and the lift of the shift, as on
139711d, and a rising one keeps its level. It brought 15.5 uA p-p to 6.6 and
16.3 mV, but read 17.6 mV with seed 127. The 15 mV precharge trip, which the
light levels need, took 1 to 6 mV of margin from the level at ``ready`` at
100 uA to 1 mA p-p; alone it gave 16.1 mV at 100 uA p-p at ss_hot (12.6),
where ``vagc`` swung between 0.8 and 1.1 V during precharge and the release
caught that swing. A DC sweep in ngspice of ``agc_amp`` and ``bias_gen``
from their schematics on 139711d, with ``stage1`` held at its servo level,
showed that the slow gear's 6 to 12 mV higher balance comes
from the nine-finger drains sitting at ``vdd``: side A's nine fingers into a
16u/1u pMOS diode in the slow gear brought the two gears within 3 mV at the
four corners. With (1) and with (4) it gave 20.6 and 20.8 mV at 1 mA p-p at
ff_hot, because the slow gear's level of ``vagc`` rose with its lower
balance, and 20.7 and 16.4 mV, and 3.4 and 12.0 mV, at 15.5 uA p-p.
Fix: not made. The light levels need both a precharge that lifts ``vagc``
further and a shift that keeps a rising ``vagc`` where it is, and no change
tried gave both without taking the margin of the middle and high levels,
or holding 20 mV at 15.5 uA p-p for the three data phases run. The
rows ``ready_level_15u5_seed16`` and ``ready_level_15u5_seed64`` stand in
``signoff/pending`` with the figures of 139711d.
