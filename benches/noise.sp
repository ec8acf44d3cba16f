* noise.sp  input-referred noise density at 10 kHz
* ---------------------------------------------------------------------------
* .noise from the sp source to out, so the density is referred to the shunt
* by the gain from that source. The default sparse solver is kept, since
* KLU gives wrong noise. en_10k_nv is the worst of trim codes 0, 16 and 31:
* at the ends every DAC unit feeds one fold.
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
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let en = vector(3)
let eo = vector(3)
let idd = vector(3)
let k = 0
while k lt 3
  let c = codes[k]
  alterparam code = $&c
  reset
  alter vsp ac = 1
  op
  let idd[k] = abs(i(vdd)) * 1e6
  noise v(out) vsp lin 1 10k 10k
  let en[k] = inoise_spectrum * 1e9
  let eo[k] = onoise_spectrum * 1e9
  let k = k + 1
end
let en_10k_nv = vecmax(en)
let eo_10k_nv = vecmax(eo)
let en_code0_nv = en[0]
let en_code16_nv = en[1]
let en_code31_nv = en[2]
let idd_op_ua = vecmin(idd)
* dead-bias guard
if idd_op_ua lt 20
  let en_10k_nv = 1000
end
print en_10k_nv eo_10k_nv en_code0_nv en_code16_nv en_code31_nv
print idd_op_ua
.endc
.end
