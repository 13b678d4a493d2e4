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
