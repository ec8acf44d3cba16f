* ------------------------------------------------------------------------------
* extraction_core_unnamed.spice
* Stand-in core extraction without the schematic's net names
* ------------------------------------------------------------------------------
* csa_core, extracted by Magic
* the folds are unnamed, as in an extraction that no LVS match named
.subckt csa_core inp inn out trim0 trim4 vdd vss
X0 net_3_4 out sky130_fd_pr__cap_mim_m3_1 l=29 w=29
X1 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025
Cw0 net_1_2 trim0 1e-15
Cw1 xdac_trimb4 net_1_2 2.5f
Cw2 net_3_4 trim4 0.5e-15
Cw3 net_1_2 net_3_4 3e-15
Cw4 out net_3_4 4e-15
Cw5 net_1_2 vdd
+ 10e-15
Cw6 trim0 vss 7e-15
Cw7 net_3_4 xdac_trimmer 2e-15
.ends csa_core
* another cell, whose capacitors are not the core's
.subckt csa_bias net_1_2 trim0
C0 net_1_2 trim0 100e-15
.ends csa_bias
