# Trim DAC: junction areas written with unit suffixes

## Failure

The first netlist of `csa_trimdac` gave every MOSFET `ad=0.29p as=0.29p
pd=2.58u ps=2.58u` for a 1 um wide device. An operating point at tt,
27 C, 1.8 V showed the drain area inside the model as 2.9e-25 m2 and the
drain junction capacitance equal to that of a device with no areas at all
(0.12 fF against 0.38 fF with the areas in effect).

## Cause

The kit's model library sets `.option scale=1.0u`, so ngspice multiplies
every W, L, PD and PS by 1e-6 and every AD and AS by 1e-12. A value that
already carries p or u is scaled a second time and vanishes.

## Fix

Areas and perimeters are written without suffix, in um2 and um
(`ad=0.29 as=0.29 pd=2.58 ps=2.58` for W = 1 um), like W and L. With the
junctions in effect, the AC current difference into the folds at 1 MHz per
volt on vdd rose from 6.6 % to 16.6 % of 2 Iu (code - 16) at tt, 27 C, 1.8 V
at codes 0 and 31; the DC figures did not change.
