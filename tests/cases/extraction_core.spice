* ------------------------------------------------------------------------------
* extraction_core.spice
* Stand-in core extraction with fold capacitors of known sums
* ------------------------------------------------------------------------------
* csa_core, extracted by Magic
* folda: 1 + 2.5 fF to trim nets, 16.5 fF in all; foldb: 0.5 fF to trim nets, 9.5 fF in all
.subckt csa_core inp inn out trim0 trim4 vdd vss
X0 foldb out sky130_fd_pr__cap_mim_m3_1 l=29 w=29
X1 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025
Cw0 folda trim0 1e-15
Cw1 xdac_trimb4 folda 2.5f
Cw2 foldb trim4 0.5e-15
Cw3 folda foldb 3e-15
Cw4 out foldb 4e-15
Cw5 folda vdd
+ 10e-15
Cw6 trim0 vss 7e-15
Cw7 foldb xdac_trimmer 2e-15
.ends csa_core
* another cell, whose capacitors are not the core's
.subckt csa_bias folda trim0
C0 folda trim0 100e-15
.ends csa_bias
