* startup.sp  start-up of the whole circuit from the bias's zero-current state, trim codes 0, 16 and 31
* ---------------------------------------------------------------------------
* The supply is at its value from t = 0. The zero-current state is held by
* .ic without uic: ngspice solves the operating point with the listed nodes
* forced, so every other node (the op-amp's ya, x, vbn, vcn, the DAC's
* switch sources) starts at a value consistent with them and with vdd, and
* nothing jumps at t = 0. The transient then releases them; only the
* start-up branch can leave the state. Held lines:
*   PMOS gate lines at vdd: the bias mirror pg, the CTAT mirror pc, the
*   op-amp's gate line ib_amp and the DAC's gate line ib_dac. The last two
*   are ports of csa_core, so they are reached by name in the extracted
*   core as well; the op-amp's inner lines (ya, x) and the DAC's inner
*   nodes are labelled nowhere in the drawn core's top cell and follow
*   from the forced operating point.
*   NMOS gate lines at 0: ng, nd, the cascode line vcas and the PTAT
*   diode node d.
* start_us is the worst of codes 0, 16 and 31. At code 16 it is the last
* entry of out into 15 mV of 0.9 V + 20 Vshunt (0.9 V here), as the row
* says. At code 0 or 31 every DAC unit steers into one fold, so the DAC's
* gate line has to reach its level before the folds balance, and out settles
* 160..200 mV below or above 0.9 V by design (the DAC's range times 20): the
* target there is the code's own level, out at the window's end, taken only
* if it has settled (within 1 mV over the last 20 us) and lies on its side
* of 0.9 V by 0.1 to 0.3 V. Else the run reads the whole window, 200 us,
* and fails the 50 us row: a dead start, one still moving, or a DAC with
* the wrong sign. t_in is a search that finds no crossing when out never
* leaves the band (signoff lists it in may_fail); it is preset to -1 and
* such a run reads 0. The start-up device's gate voltage is printed at the
* end (the highest of the three codes): within a few tens of mV of vss the
* device is off. It is read as a node, not a device, so the run still
* measures with the device taken out. held_mv is how far pg and ib_dac sit
* from vdd at t = 0 (the largest of the three codes): zero when nothing
* was kicked.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.pc)={vdd} v(xdut.ib_amp)={vdd} v(xdut.ib_dac)={vdd}
+   v(xdut.xbias.ng)=0 v(xdut.xbias.nd)=0 v(xdut.xbias.vcas)=0 v(xdut.xbias.d)=0

.control
let window = 200u
let band = 0.015
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let start = vector(3)
let gate = vector(3)
let held_max = 0
let k = 0
while k lt 3
  let c = codes[k]
  alterparam code = $&c
  reset
  tran 100n 200u
  * the held lines at t = 0 against vdd: nothing kicked
  meas tran pg_0 find v(xdut.xbias.pg) at=0
  meas tran dac_0 find v(xdut.ib_dac) at=0
  let held_max = max(held_max, max(abs(pg_0 - v(vdd)[0]), abs(dac_0 - v(vdd)[0])))
  * target level: 0.9 V at code 16, the settled end level at codes 0 and 31
  meas tran out_end find v(out) at=200u
  meas tran out_late find v(out) at=180u
  let target = 0.9
  let live = 1
  if c eq 0
    let target = out_end
    if out_end gt 0.8
      let live = 0
    end
    if out_end lt 0.6
      let live = 0
    end
  end
  if c eq 31
    let target = out_end
    if out_end lt 1.0
      let live = 0
    end
    if out_end gt 1.2
      let live = 0
    end
  end
  if abs(out_end - out_late) gt 0.001
    let live = 0
  end
  if abs(out_end - target) ge band
    let live = 0
  end
  let err = abs(v(out) - target)
  let t_in = -1
  meas tran t_in when err=0.015 cross=last
  if live eq 0
    let start[k] = window
  else
    if t_in lt 0
      let start[k] = 0
    else
      let start[k] = t_in
    end
  end
  meas tran su_end find v(xdut.xbias.su) at=200u
  let gate[k] = su_end
  let k = k + 1
end
let start_us_code0 = start[0] * 1e6
let start_us_code16 = start[1] * 1e6
let start_us_code31 = start[2] * 1e6
let start_us = vecmax(start) * 1e6
let startup_gate_mv = vecmax(gate) * 1000
let held_mv = held_max * 1000
print start_us start_us_code0 start_us_code16 start_us_code31 startup_gate_mv held_mv
.endc
.end
