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
Fix: the reference follower takes the mean of ``gp`` alone, over 0.33 us,
so an offset moves peak and reference together. The followers' bleed is
150 nA and the acquisition bleed 0.6 uA, which shortens their recovery after
acquisition. After the fix the same bench gives 0.27 % at tt, with 88 mV
p-p at ``out`` and 2.7 % PWD.
