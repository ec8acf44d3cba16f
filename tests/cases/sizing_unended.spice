* ---------------------------------------------------------------------------
* sizing_unended.spice  op-amp cell cut short before its .ends
* ---------------------------------------------------------------------------

.subckt csa_opamp inp inn out folda foldb ib en vdd vss
xm1b  foldb inp  tail tail sky130_fd_pr__pfet_01v8 w=20 l=1
