* ---------------------------------------------------------------------------
* sizing_garbled.spice  op-amp cell ngspice must refuse
* ---------------------------------------------------------------------------
* The sheet reads it; ngspice stops on the undefined width.

.subckt csa_opamp inp inn out folda foldb ib en vdd vss
xm1b  foldb inp  tail tail sky130_fd_pr__pfet_01v8 w={width_not_defined} l=1
xm1a  folda inn  tail tail sky130_fd_pr__pfet_01v8 w={width_not_defined} l=1
.ends csa_opamp
