# Op-amp: lightly damped output pair at ss, -40 C

## Failure

The first op-amp (Cc = 2.45 pF from out to foldb, no capacitor on x) was run in the gain-of-20 network with an
ideal 5 uA bias and a loop probe between the op-amp's out and the network's out. At tt the loop had 86 degrees of
phase margin and 29 dB of gain margin, but at ss, -40 C, 1.62 V the gain margin was 3.4 dB: the loop gain fell to
-25 dB at 10 MHz and rose again to -3.3 dB at 31 MHz, with the phase through -180 degrees there.

## Cause

With cascode compensation the output sees an impedance that turns inductive above the fold-node pole, and with
the 10 pF load it forms the complex pair of design review F10. The fold-node pole is gm4/(2 pi (Cfold + Cc)),
not gm4/(2 pi Cfold): at 1/gm4 = 6 kOhm the node foldb is not low-impedance against Cc at tens of MHz, so that
pole sat near 11 MHz while the output loop's own crossover gm7 Cc/(2 pi C1 CL) was near 80 MHz. The resonance
moved as 1/sqrt(CL) (43, 31 and 21 MHz for 5, 10 and 20 pF), which identified it.

## Fix

A 0.5 pF MIM from x to vdd (xcx) slows the output loop so the fold pole damps it, and Cc was reduced to 1.7 pF.
In the first full sign-off run the loop bench gave gain margins of 19..25 dB and phase margins of 79..85 degrees
at the four corners (schematic). The capacitor goes to vdd, not vss, so that x follows the supply at high
frequency and M7's gate-source voltage does not.
