# Trim DAC: unit current set by a wide diode

## Failure

The first sizing of `csa_trimdac` mirrored the 1 uA sink at `ib` from one
pfet_01v8 diode 20 times wider than a unit, both at the same length. The unit
current came out far from ib/20 = 50 nA. In an ngspice operating point at
ss, -40 C and 1.62 V (schematic, folds held at 0.3 V) a 1 x 8 um unit under a
20 x 8 um diode carried 121 nA, and a 0.5 x 4 um unit under a 10 x 4 um diode
253 nA. Drawing the diode as 20 fingers of 1 um (nf = 20) did not help: at tt,
27 C and the same bias it carried 2.47 uA, against 20 times the 0.159 uA of
one 1 x 8 um device, 3.18 uA.

## Cause

The kit's pfet_01v8 models are binned in W and L, and a narrow and a wide
device fall in different bins with different threshold and mobility; the
finger count changes the result again. A current ratio set by width is
therefore not a ratio of identical devices.

## Fix

The gate line is now set by 20 replicas of the unit cell itself, each
diode-connected through its own switch, so every source in the reference and
in the array is the same device at nearly the same Vsd. Iu is I(ib)/N with N
the number of replica lines. With an ideal 1 uA sink the schematic gives
Iu = 49.998 nA at tt, 27 C, 1.8 V, 49.997 nA at ss, -40 C, 1.62 V and
50.002 nA at ff, 105 C, 1.98 V (32-code sweep, folds at 0.3 V).
