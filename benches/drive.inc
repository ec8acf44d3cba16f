* ---------------------------------------------------------------------------
* drive.inc  standard drive of the csa top level for the benches
* ---------------------------------------------------------------------------
* The shunt is split +vsh/2 on sp and -vsh/2 on sn, each through 50 Ohm, and
* ref is 0.9 V through 50 Ohm. The trim pins are static levels of {code},
* and en is a static level of {en} (1 runs the amplifier, 0 shuts it down).
* en follows vdd, as a pin tied to the rail would, steps from en0 to en at
* ten (seconds) and back to en0 at ten2, each edge tedge long (10 ns); en0 =
* en by default, so it is static.
* out carries the 10 pF ADC input.

.param code=16 vsh=0 en=1 en0=1 ten=1 ten2=1 tedge=10n

* shunt and reference through 50 Ohm
vsp    vsp   0 dc {vsh/2}
vsn    vsn   0 dc {-vsh/2}
rsp    vsp   sp  50
rsn    vsn   sn  50
vref   vrefs 0 dc 0.9
rref   vrefs ref 50

* trim pins, bit k of code
vtrim0 trim0 0 dc {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1 trim1 0 dc {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2 trim2 0 dc {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3 trim3 0 dc {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4 trim4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}

* enable pin
ben    en    0 v = v(vdd) * (en0 + (en - en0) * (min(max((time - ten) / tedge, 0), 1) - min(max((time - ten2) / tedge, 0), 1)))

* ADC input
cload  out   0 10p
