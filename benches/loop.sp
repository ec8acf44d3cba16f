* loop.sp  loop gain of the gain-of-20 loop, Tian's probe
* ---------------------------------------------------------------------------
* The leaf cells are placed here, so the probe can break the loop between the
* core's out and the network's out; the 10 pF sits on the network side.
* Run 1 injects a voltage, run 2 a current, and the loop gain follows from
* Middlebrook's double-injection formula, 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti),
* that is T = (Tv Ti - 1) / (Tv + Ti + 2). The phase margin is read at the
* first fall of |T| through 0 dB alone. The gain margin's search for -180
* degrees (f180, listed in may_fail) may find nothing up to 1 GHz; then
* gm_db is the loop's attenuation at 1 GHz, a lower bound, and the phase
* margin does not depend on it.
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
let idd_op_ua = 0
op
let idd_op_ua = abs(i(vdd)) * 1e6
ac dec 40 100 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100 1g
* voltage and current return ratios, then Middlebrook's double-injection formula
let tv    = -ac1.v(outc) / ac1.v(out)
let icore = -ac2.i(vprobe)
let ti    = -icore / (icore + 1)
let t     = (tv * ti - 1) / (tv + ti + 2)
let tdb   = db(t)
let tph   = 180 / pi * cph(t)
meas ac fc    when tdb=0 fall=1
meas ac phase_fc find tph at=fc
meas ac a0_db find tdb at=100
let pm_deg = 180 + phase_fc
let f180 = -1
meas ac f180  when tph=-180 fall=1
if f180 gt 0
  meas ac t180  find tdb at=f180
  let gm_db = -t180
else
  let gm_db = -tdb[length(tdb) - 1]
end
let fc_khz = fc / 1k
* dead-bias guard
if idd_op_ua lt 20
  let pm_deg = 0
  let gm_db = 0
end
print pm_deg gm_db fc_khz a0_db
print idd_op_ua
* curve for the datasheet: frequency (Hz), loop gain (dB), loop phase (deg)
let curve_loop_db = db(t)
let curve_loop_deg = 180 / pi * cph(t)
set wr_singlescale
wrdata curve_loop.txt curve_loop_db curve_loop_deg
.endc
.end
