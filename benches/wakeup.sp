* wakeup.sp  settling of out after en rises, trim codes 0, 16 and 31
* ---------------------------------------------------------------------------
* The supply ramps from 0 V in 10 us. Three cases a code:
*   warm: en high from power-up, low from 30 to 50 us, high again at 50 us;
*         the DAC's gate line has kept its level through the 20 us off;
*   cold: en low from power-up, high at 50 us; the gate line rose with vdd
*         through its capacitor to vdd and slews down on the small sink, the
*         slow path of the start-up row;
*   ramp: en rising at 5 us, during the supply ramp (vdd 0.9 V then).
* The settled value is out at 130 us, taken only if it has settled (within
* 1 mV over the last 20 us) and lies in 0.3..1.5 V; else the case reads the
* whole window, 80 us, which fails the rows. The wake-up time is the last
* exit of out from 15 mV of the settled value, less the edge's time, and 0
* if out was already inside by then (t_in is preset to -1, so a search that
* finds no exit reads 0 too); wake_us is the worst of the warm and cold cases
* over the three codes. wake_ramp_us is the ramp case's time from the end of
* the supply ramp (10 us), and reads the window (80 us) when it does not start.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 pwl(0 0 10u {vdd})
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.control
let window = 80u
let band = 0.015
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let warm = vector(3)
let cold = vector(3)
let ramp = vector(3)
let k = 0
while k lt 3
  let c = codes[k]
  let m = 0
  while m lt 3
    alterparam code = $&c
    if m eq 0
      * warm: off from 30 to 50 us
      alterparam en0 = 1
      alterparam en = 0
      alterparam ten = 30u
      alterparam ten2 = 50u
      let edge = 50u
    end
    if m eq 1
      alterparam en0 = 0
      alterparam en = 1
      alterparam ten = 50u
      alterparam ten2 = 1
      let edge = 50u
    end
    if m eq 2
      alterparam en0 = 0
      alterparam en = 1
      alterparam ten = 5u
      alterparam ten2 = 1
      let edge = 10u
    end
    reset
    tran 100n 130u
    meas tran out_end find v(out) at=130u
    meas tran out_late find v(out) at=110u
    let live = 1
    if abs(out_end - out_late) gt 0.001
      let live = 0
    end
    if out_end lt 0.3
      let live = 0
    end
    if out_end gt 1.5
      let live = 0
    end
    let err = abs(v(out) - out_end)
    let t_in = -1
    meas tran t_in when err=0.015 cross=last
    let t_wake = window
    if live eq 1
      let t_wake = max(t_in - edge, 0)
    end
    if m eq 0
      let warm[k] = t_wake
    end
    if m eq 1
      let cold[k] = t_wake
    end
    if m eq 2
      let ramp[k] = t_wake
    end
    let m = m + 1
  end
  let k = k + 1
end
let wake_warm_us = vecmax(warm) * 1e6
let wake_cold_us = vecmax(cold) * 1e6
let wake_ramp_us = vecmax(ramp) * 1e6
let wake_us = max(wake_warm_us, wake_cold_us)
let wake_us_code0 = max(warm[0], cold[0]) * 1e6
let wake_us_code16 = max(warm[1], cold[1]) * 1e6
let wake_us_code31 = max(warm[2], cold[2]) * 1e6
print wake_us wake_warm_us wake_cold_us wake_ramp_us wake_us_code0 wake_us_code16 wake_us_code31
.endc
.end
