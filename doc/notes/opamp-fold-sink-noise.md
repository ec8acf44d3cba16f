# Op-amp: flicker noise of the folding sinks

## Failure

The noise bench (schematic, tt) gave 122.6 nV/rtHz input-referred at 10 kHz against the stretch row's
50 nV/rtHz. The output-noise contributions listed by ngspice put the two folding sinks xm3a and xm3b first,
1.6 uV/rtHz each at the output, almost all of it 1/f, ahead of the input resistors (0.45 uV/rtHz each).

## Cause

The sinks were 9/3 um at about 16 uA: a small gate area for the NMOS flicker coefficient of the kit, and a
transconductance close to gm1, so their current noise refers to the input nearly one to one.

## Fix, in part

The sinks are now 4.5/9 um: four times less W/L, which lowers gm3, and more gate area. The bias diode and
the mirror of the sink line were lengthened to match. The bench now gives 62 nV/rtHz at tt. The stretch row
is still missed; the sinks and the input resistors (32.5 nV/rtHz together) remain the main contributors.
A longer sink raises its Vdsat, which the cascode bias has to follow (see opamp-cascode-bias-spread.md).

## Attempt before the core was drawn

One more attempt at the stretch row, on the schematic (`signoff sim` of the noise, loop and headroom benches
at tt, ss_cold, ff_hot and fs_hot_lv): the sinks at 9/18 um, four times the gate area at the same W/L. The
noise fell from 60 to 51.1..52.4 nV/rtHz, still above 50, while the sinks' own margin fell to 22 mV at
fs_hot_lv and 37 mV at ff_hot_lv, and the loop gain at 100 Hz fell from 48 to 45 dB at fs_hot_lv (larger
Vdsat at the longer length). The change was not kept. With the devices fingered as drawn the tail runs at
19.9 uA, which raises gm1, and the extracted core gives 53.6 to 56.3 nV/rtHz.

## Fix

With the load changed to a simple mirror (see the note "Op-amp load headroom at the fast-PMOS skew") the sinks
went to 18/18 um, close to the kit's longest bin for nfet_01v8 (20 um; 27 um found no model), at a sink current
of 2.6 x ib (13.3 uA at tt), and the input-pair units to 30/1.5 um (45 um2 a unit). With the core extracted the worst input
noise over codes 0, 16 and 31 is 45.0..48.2 nV/rtHz over the five corners (README, run C). The sinks are still
the largest source, 15.0 and 14.6 nV/rtHz each at fs_hot_lv, code 0 (see the note "Input noise rises at the trim
end codes" for the run). In the sizing runs, which were not committed, pair units of 40/2 gave about 1 nV/rtHz
less and cost about 5 degrees of phase margin through the input pole, and units of 20/1 gave about 50.6 nV/rtHz.
