* ------------------------------------------------------------------------------
* trim_csa.spice
* Behavioural stand-in for the top-level csa, trim tests
* ------------------------------------------------------------------------------
* out = ref + 20 (sp - sn + offset + drift (T - 27) + step (code - 16)).
* The case's values are global parameters set in its cells file:
* standin_offset and standin_step in V, standin_drift in V/C, and
* standin_supply, the current drawn from vdd, in A.

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss

* code from the pins
bcode code vss v = u(v(trim0, vss) - v(vdd, vss) / 2) + 2 * u(v(trim1, vss) - v(vdd, vss) / 2)
+ + 4 * u(v(trim2, vss) - v(vdd, vss) / 2) + 8 * u(v(trim3, vss) - v(vdd, vss) / 2)
+ + 16 * u(v(trim4, vss) - v(vdd, vss) / 2)
rcode code vss 1meg

* temperature: 1 V at 27 C, 1 mV/C
itemp vss heat 1m
rtemp heat vss 1k tc1=1e-3

* output
bout out vss v = v(ref, vss) + 20 * (v(sp, sn) + standin_offset
+ + standin_drift * (v(heat, vss) - 1) / 1e-3 + standin_step * (v(code, vss) - 16))

* supply
isupply vdd vss {standin_supply}

.ends csa
