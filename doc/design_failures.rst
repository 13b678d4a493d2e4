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
