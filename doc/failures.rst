.. ===========================================================================
..  failures.rst      design failures met, with cause and fix
.. ===========================================================================

=======================
liftone design failures
=======================

Each entry names the block, what was seen in which run, the cause and the
fix. Runs are schematic simulations at the corner named.

1. Bootstrapped switch leakage in power-down
============================================

bootsw leaked 44 nA per switch at ff_hot with the switch off, which over the
chain's fourteen switches would have taken the whole analog power-down
budget. The 0.15 um pass pfet sees 1.89 V across it with Vgs at zero. The
three pfets were moved to L = 0.5 um, and the leakage fell to 26 pA.

2. Common mode of the linear stage 100 mV low
=============================================

integ's output common mode sat 100 mV below vcm at tt. The 1 um CMFB diode and
the 14 um load pfets fall into different width bins of the kit's model, so the
mirror ratio came out at 5.1 instead of 7. Both are now built from equal
fingers with nf.

3. CMFB pair without headroom at ss_cold
========================================

The CMFB pair of integ had 0.08 V across its tail at ss_cold, where the pfet
diode drops 1.27 V. A wider and shorter diode (4/0.5) and a CMFB pair at
L = 0.25 um, whose higher Vgs lowers the tail node, restore the headroom.

4. Output stage gain short of 3.3
=================================

integ_out reached a gain of 2.7 instead of 3.3 at 10 MHz, because the input
pair's 0.18 pF of Cgs divides the 1 pF coupling capacitor. The pair was made
shorter (20/0.5) and C3 was cut to 3.6 pF a side.

5. Stage-1 common mode 50 mV below vcm
======================================

integ_slew's CMFB sense device had its drain at vdd while the reference
device sat on the diode, and channel-length modulation put the sensed common
mode 50 mV low in the first stage-1 run at tt. A matching pfet diode on the
sense side cut the error to 42 mV. The remaining error has not been traced.
It is left for now, because stage 2's coupling network takes its bias from
this node and the 42 mV only shifts stage 2's input common mode.
