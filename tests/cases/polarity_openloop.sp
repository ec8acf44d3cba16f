* polarity_openloop.sp  open-loop polarity of csa_opamp
* ---------------------------------------------------------------------------
* inn is held at 43 mV, where the network holds it; inp is swept 2 mV either
* side. The balance point is found, then out is read 1 mV each side of it.
* The test places the kit's model library ahead of this file.

.include ../../spice/csa_opamp.spice

.param vdd=1.8
vdd    vdd   0 dc {vdd}
iib    ib    0 dc 5u
vinp   inp   0 dc 0.043
vinn   inn   0 dc 0.043
xamp   inp inn out folda foldb ib vdd vdd 0 csa_opamp
cload  out   0 10p

.control
dc vinp 0.041 0.045 0.00005
meas dc balance when v(out)=0.9
let below = balance - 0.001
let above = balance + 0.001
meas dc out_below find v(out) at=below
meas dc out_above find v(out) at=above
print balance out_below out_above
.endc

