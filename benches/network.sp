* network.sp  input resistors and ratio of the difference network
* ---------------------------------------------------------------------------
* The network is read in place, with the loop holding the op-amp inputs where
* they sit in use. Each resistor is the voltage across it over the current
* through it; the op-amp inputs draw no DC current, so one current flows
* through each side's Rin and Rf.
*
* Dead-bias guard: idd_op_ua is the supply current of the operating point
* the analysis rests on. The idle supply is about 108 uA at tt and 77 uA at
* ss_cold, the lowest corner (extracted core, 2026-12-25); a bias left
* in its zero-current state draws only the start-up chain (0.09..0.24 uA)
* and leakage. Below the 20 uA floor (the trim search's too) the figure is
* set to a value that fails its row, so a dead circuit cannot read as good.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.control
op
let idd_op_ua = abs(i(vdd)) * 1e6
let rinp = abs((v(sp)  - v(xdut.inp)) / i(vsp))  / 1k
let rinn = abs((v(sn)  - v(xdut.inn)) / i(vsn))  / 1k
let rfp  = abs((v(ref) - v(xdut.inp)) / i(vsp))  / 1k
let rfn  = abs((v(out) - v(xdut.inn)) / i(vsn))  / 1k
let rin_kohm = min(rinp, rinn)
let ratio_err_pct = max(abs(rfp / rinp / 20 - 1), abs(rfn / rinn / 20 - 1)) * 100
* dead-bias guard
if idd_op_ua lt 20
  let rin_kohm = 0
  let ratio_err_pct = 100
end
print rin_kohm ratio_err_pct rinp rinn rfp rfn
print idd_op_ua
.endc
.end
