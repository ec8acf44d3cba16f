* shutdown.sp  supply current, output and input current with en low
* ---------------------------------------------------------------------------
* Three ways into the off state, each read where it has settled:
*   A. on, then off: the supply ramps from 0 V in 10 us with en high, en
*      falls at 40 us, and the figures are averages from 100 to 120 us; at
*      codes 0, 16 and 31 and shunt voltages of -25, 0 and +25 mV. The run
*      counts only if the circuit was live before en fell (at least 20 uA
*      from 30 to 38 us, the floor of the other benches' dead-bias guard):
*      a bias that never started would read a low off current for nothing.
*   B. power-up with en low: the same ramp and window, en never high, at
*      codes 0, 16 and 31 and zero shunt voltage.
*   C. every trim code at the three shunt voltages, en low, from operating
*      points. In the off state every line is pulled by a switch or left to
*      leakage, with no self-biased loop, so any solution the operating point
*      finds is a leakage state; it spreads the figure over all 32 codes.
*   D. the pin's threshold: en ramps from 0 to vdd over 20 us from 20 us,
*      and en_threshold_pct is en, in % of vdd, where the bias's enable
*      inverter output enb crosses vdd/2 (the core's two enable inverters are
*      the same devices).
* idd_off_ua is the largest supply current of A, B and C; out_off_mv the
* largest |out| over the same; iin_off_na the largest current into the
* network's positive side, |i(sp) + i(ref)|, that does not leave it by sp or
* ref: the current that the op-amp's input draws (the negative side carries
* the output's path and is not separable from it). A dead run (A not live)
* sets idd_off_ua to 999, which fails its row.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd} pwl(0 0 10u {vdd})
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.control
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let shunts = vector(3)
let shunts[0] = -0.025
let shunts[1] = 0
let shunts[2] = 0.025
let idd_a = 0
let idd_b = 0
let idd_c = 0
let out_max = 0
let iin_max = 0
let dead = 0
* A: on, then off
let k = 0
while k lt 3
  let j = 0
  while j lt 3
    let c = codes[k]
    let v = shunts[j]
    alterparam code = $&c
    alterparam vsh = $&v
    alterparam en0 = 1
    alterparam en = 0
    alterparam ten = 40u
    reset
    tran 100n 120u
    meas tran idd_on avg i(vdd) from=30u to=38u
    meas tran idd avg i(vdd) from=100u to=120u
    meas tran out_hi max v(out) from=100u to=120u
    meas tran out_lo min v(out) from=100u to=120u
    meas tran iin avg i(vsp) from=100u to=120u
    meas tran iref avg i(vref) from=100u to=120u
    if abs(idd_on) lt 20u
      let dead = 1
    end
    let idd_a = max(idd_a, abs(idd))
    let out_max = max(out_max, max(abs(out_hi), abs(out_lo)))
    let iin_max = max(iin_max, abs(iin + iref))
    let j = j + 1
  end
  let k = k + 1
end
* B: power-up with en low
let k = 0
while k lt 3
  let c = codes[k]
  alterparam code = $&c
  alterparam vsh = 0
  alterparam en0 = 0
  alterparam en = 0
  reset
  tran 100n 120u
  meas tran idd avg i(vdd) from=100u to=120u
  meas tran out_hi max v(out) from=100u to=120u
  meas tran out_lo min v(out) from=100u to=120u
  meas tran iin avg i(vsp) from=100u to=120u
  meas tran iref avg i(vref) from=100u to=120u
  let idd_b = max(idd_b, abs(idd))
  let out_max = max(out_max, max(abs(out_hi), abs(out_lo)))
  let iin_max = max(iin_max, abs(iin + iref))
  let k = k + 1
end
* C: every code, operating points with en low; the trim and shunt sources
* are altered in place (alter needs no reset), each level a bit of the code
alterparam code = 16
alterparam vsh = 0
alterparam en0 = 0
alterparam en = 0
reset
op
let c = 0
while c lt 32
  * the supply's level from the last operating point
  let b0 = v(vdd) * (floor(c/1)  - 2*floor(c/2))
  let b1 = v(vdd) * (floor(c/2)  - 2*floor(c/4))
  let b2 = v(vdd) * (floor(c/4)  - 2*floor(c/8))
  let b3 = v(vdd) * (floor(c/8)  - 2*floor(c/16))
  let b4 = v(vdd) * (floor(c/16) - 2*floor(c/32))
  alter vtrim0 dc = $&b0
  alter vtrim1 dc = $&b1
  alter vtrim2 dc = $&b2
  alter vtrim3 dc = $&b3
  alter vtrim4 dc = $&b4
  let j = 0
  while j lt 3
    let vp = shunts[j] / 2
    let vn = -vp
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    op
    let idd_c = max(idd_c, abs(i(vdd)))
    let out_max = max(out_max, abs(v(out)))
    let iin_max = max(iin_max, abs(i(vsp) + i(vref)))
    let j = j + 1
  end
  let c = c + 1
end
* D: en's threshold on a slow ramp
alterparam code = 16
alterparam vsh = 0
alterparam en0 = 0
alterparam en = 1
alterparam ten = 20u
alterparam tedge = 20u
reset
tran 50n 45u
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_thr when v(xdut.xbias.enb)=half fall=1
meas tran en_thr find v(en) at=t_thr
let en_threshold_pct = en_thr / (2 * half) * 100
let idd_off_poweron_ua = idd_a * 1e6
let idd_off_powerup_ua = idd_b * 1e6
let idd_off_codes_ua = idd_c * 1e6
let idd_off_ua = max(idd_off_poweron_ua, max(idd_off_powerup_ua, idd_off_codes_ua))
if dead eq 1
  let idd_off_ua = 999
end
let out_off_mv = out_max * 1000
let iin_off_na = iin_max * 1e9
print idd_off_ua idd_off_poweron_ua idd_off_powerup_ua idd_off_codes_ua out_off_mv iin_off_na dead en_threshold_pct
.endc
.end
