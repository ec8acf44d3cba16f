# Trim DAC layout: n-taps only in the ring fail latch-up spacing

## Failure

The first cut of `layout/csa_trimdac.tcl` tied the n-well of the unit array
to vdd only through the tap ring round it. `signoff run build/dac.toml --only
drc,lvs` (KLayout deck and Magic's full rules) passed LVS and failed DRC with
350 counts of Magic's LU.3, "P-diff distance to N-tap must be < 15.0um". The
array is 5 x 21 units of 35.7 x 3.6 um, so the p-diffusion of the middle rows
lay up to about 37 um from the ring. The KLayout deck raised no such error.

## Cause

Every unit is a long pair of 16 um devices with its switches at one end; a
ring round the whole array is too far from the rows in its middle.

## Fix

Each unit cell carries its own n-tap strip, 29 um long, under its four
wiring lanes, tied by local interconnect to the source contact at vdd. The
farthest p-diffusion of a unit, the switch at its east end, is now about
5 um from the tap. The strip costs no area: it sits under the lanes that
were already there. With it, the same run passed DRC with no error and LVS
with 231 devices and 10 ports matched.
