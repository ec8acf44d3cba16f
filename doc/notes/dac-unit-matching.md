# Trim DAC: unit mismatch too large with a single L = 16 um source

## Failure

With each unit source a single 1 x 16 um pfet_01v8, the kit's mismatch
models (tt_mm, six seeds, 27 C, 1.8 V, schematic, folds at 0.3 V) gave a
unit current sigma of 1.6 % and, for seed 1, one step of the 32-code sweep
1.21 times the mean step. At the nominal 0.6 mV step that is 0.73 mV,
outside the DAC step window of 0.54..0.7 mV, and the largest step also sets
the worst trimmed residual.

## Cause

At 50 nA the unit runs in moderate inversion, where the current mismatch
falls roughly as 1/L at fixed current. The pfet_01v8 models end at
L = 20 um: a 32 um device fails to load, and 1 x 20 um still gave 1.3..1.4 %
over three seeds.

## Fix

Each unit source is a series stack of two 1 x 16 um devices with a common
gate, which behaves as one L = 32 um device. Over the same six seeds the
unit sigma is 0.81..1.05 % (pooled 0.91 %) and every step lies within
0.90..1.07 of the mean step. The stack keeps at least 0.34 V of Vds - Vdsat
on its saturated device at ss, -40 C, 1.62 V with the folds at 0.6 V.
