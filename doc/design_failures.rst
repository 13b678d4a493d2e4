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
Attempts: (1) the gain-control reference from the mean of ``gp`` (above)
brought the figure to 54 mV at tt. (2) Holding the coupling shorts on through
the 0.9 us acquisition window gave 106 mV, because the overload loop rings
longer without the peak loop's damping, and was not kept. The row stays on the
pending list; the next step is a better damped overload path.
