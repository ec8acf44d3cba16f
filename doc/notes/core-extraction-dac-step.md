# DAC step after the core was drawn

## Failure

The first `signoff run signoff/csa.toml` with the drawn core extracted gave DAC steps of 496 to 558 uV over
the five corners (rows `dac_step_min` at least 540 uV, `dac_range_pos` at least 8.1 mV and `dac_range_neg` at
least 8.6 mV missed at four corners), against 597 to 625 uV on the schematic. The closed-loop bandwidth rose
from 758 to 863 kHz at tt and the input noise fell from 60 to 56 nV/rtHz, so gm1 had grown by about 15 %.

## Cause

The layout splits every op-amp device into fingers (the tail and the bias mirrors into 2 um fingers, the
input-pair units into 10 um fingers, M6 into 14 um fingers and so on). The kit's models bin by the finger's
width, and the schematic had drawn each device as one wide finger, so the two did not simulate alike. The
tail, 8 fingers of 2 um against the 2 fingers of the `ib` diode, now mirrors at the drawn ratio of 4: 19.9 uA
at tt where the schematic's single 16 um finger gave 16.6 uA. The step is 2 Iu / gm1, so it fell.

## Fix

Every op-amp device in `spice/csa_opamp.spice` now carries the finger count that `layout/csa_opamp.tcl`
draws (`nf`), so the schematic bins as the layout does: the schematic's DAC step at tt became 509 uV, equal to
the extraction's. The DAC reference then went from 23 to 20 units (three reference positions of the array
became dummies, keeping it point-symmetric), which raises Iu by 15 %, over the five
corners on the extracted core (571 to 642 uV). The fold sinks now carry less than the tail (15.3 against 19.9 uA at tt); the
sizing sheet's rising slew rate, which assumes the sinks' current into Cc, is 1.25 times ngspice's and is a
listed miss.
