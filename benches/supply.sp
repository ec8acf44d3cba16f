* supply.sp  supply current at zero input after power-up
* ---------------------------------------------------------------------------
* The supply ramps from 0 V in 10 us, and idd_ua is the average from 60 to
* 80 us, long after start-up. Taken from a transient, not an operating point,
* so a bias left in its zero-current state reads as such.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 pwl(0 0 10u {vdd})
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.control
tran 100n 80u
meas tran idd avg i(vdd) from=60u to=80u
meas tran out_end avg v(out) from=60u to=80u
let idd_ua = abs(idd) * 1e6
print idd_ua out_end
.endc
.end
