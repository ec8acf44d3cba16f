# Op-amp layout: P-diffusion too far from an N-tap in the load group

## Failure

The first cut of `layout/csa_opamp.tcl` (commit c57816a), checked with `signoff run` on a configuration of
kind analog that lists csa_opamp alone, `--only drc,lvs`, matched in LVS but failed Magic's full DRC with 17
of 'P-diff distance to N-tap must be < 15.0um (LU.3)', all in the load group: in the middle fingers of M5,
in the sub-row of M5 and M7 that sits over the M6 units.

## Cause

Each group of rows had one tap ring and no tap inside it. The load group holds two sub-rows of low-Vt PMOS,
14 um (M6) and 16 um (M5, M7) wide devices, each over four or five met2 tracks, so its middle lay more than
15 um from the ring on every side.

## Fix

A group of more than one sub-row now gets a tap strip across its ring between the sub-rows, on the ring's
net (load: vdd; input pair: tail). The next run of the same check passed DRC (KLayout deck and Magic's full
rules) and LVS (commit 1fe984d). A single-row group stays within the rule with its ring alone.
