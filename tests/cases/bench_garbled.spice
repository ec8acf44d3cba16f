* ---------------------------------------------------------------------------
* bench_garbled.spice  a garbled stand-in: every bench run on it must fail
* ---------------------------------------------------------------------------
* The subcircuit is cut off before its end and a line is no SPICE.

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss
rbias  vdd   vss  18k
bout   out   vss  v = v(ref) + 20*(v(sp) - v(
this line is not spice
