* openloop.sp  op-amp open-loop gain at three output levels
* ---------------------------------------------------------------------------
* The circuit is the loop bench's: Tian's probe breaks the loop between the
* core's out and the network's out, with the network and the 10 pF on the
* network side, so the gain read is the op-amp's with its real load. At each
* shunt level (-25, 0 and +25 mV, out at 0.4, 0.9 and 1.4 V) the loop gain T
* at 10 Hz follows from Middlebrook's double-injection formula, and the
* open-loop gain is A = T / beta. beta is measured in the same run as the
* network's return from out to the core's input pair, (inn - inp) / out; the
* op-amp's inputs draw no current at 10 Hz, so T = A beta holds.
*
* The sweep is one point at 10 Hz, where a dominant pole of 100 Hz or more
* lowers |A| by less than 0.05 dB from its DC value.
*
* Guards: a reading counts only with negative feedback (T and beta both with
* a positive real part) and out within 50 mV of its level, so a railed or
* wrongly signed loop cannot read as gain. Dead-bias guard: idd_op_ua is the
* lowest supply current of the three operating points; the idle supply is
* about 108 uA at tt and 77 uA at ss_cold (extracted core, 2026-12-25), a
* bias in its zero-current state draws under 1 uA. Below the 20 uA floor, or
* when a guard fails, the gain figures are set to 0, which fails their rows.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include drive.inc

.param vdd=1.8 vac=1 iac=0
vdd    vdd   0 dc {vdd}
xbias  ib_amp ib_dac en vdd 0 csa_bias
xcore  inp inn outc ib_amp ib_dac trim0 trim1 trim2 trim3 trim4 en vdd 0 csa_core
xnet   sp sn ref inp inn out 0 csa_network
cwinp  inp 0 50f
cwinn  inn 0 50f

* probe: core side outc, network side out
vprobe out   outc dc 0 ac {vac}
iprobe 0     out  dc 0 ac {iac}

.control
let target   = vector(3)
let out_v    = vector(3)
let idd      = vector(3)
let aol      = vector(3)
let ok       = vector(3)
let beta     = vector(3)
let t_hold   = 0
let b_hold   = 0
let level    = 0
while level < 3
  let target[level] = 0.9 + (level - 1) * 0.5
  let shunt = (level - 1) * 25m
  alterparam vsh = $&shunt
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let out_v[level] = v(out)
  let idd[level] = abs(i(vdd)) * 1e6
  ac lin 1 10 10
  let t_hold = -v(outc) / v(out)
  let b_hold = (v(inn) - v(inp)) / v(out)
  let beta[level] = real(b_hold)
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac lin 1 10 10
  * voltage and current return ratios, then Middlebrook's double-injection formula
  let tv    = t_hold
  let icore = -i(vprobe)
  let ti    = -icore / (icore + 1)
  let t     = (tv * ti - 1) / (tv + ti + 2)
  let ok[level] = 1
  if real(t) le 0
    let ok[level] = 0
  end
  if real(b_hold) le 0
    let ok[level] = 0
  end
  if abs(out_v[level] - target[level]) gt 50m
    let ok[level] = 0
  end
  if ok[level] gt 0
    let aol[level] = db(t / b_hold)
  else
    let aol[level] = 0
  end
  let level = level + 1
end

setplot const
let aol_low_db  = aol[0]
let aol_mid_db  = aol[1]
let aol_high_db = aol[2]
let aol_ends_db = min(aol_low_db, aol_high_db)
let out_low_v   = out_v[0]
let out_mid_v   = out_v[1]
let out_high_v  = out_v[2]
let beta_mid    = beta[1]
let idd_op_ua   = vecmin(idd)
* dead-bias guard
if idd_op_ua lt 20
  let aol_low_db  = 0
  let aol_mid_db  = 0
  let aol_high_db = 0
  let aol_ends_db = 0
end
print aol_mid_db aol_low_db aol_high_db aol_ends_db
print out_low_v out_mid_v out_high_v beta_mid
print idd_op_ua
.endc
.end
