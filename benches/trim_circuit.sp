* ---------------------------------------------------------------------------
* trim_circuit.sp  trim search bench: the IP at zero shunt voltage
* ---------------------------------------------------------------------------
* Included by trim/search.py after the models, the cells and spice/csa.spice.
* The search sets code by alterparam and reset, then reads out, ref, the trim
* pins and the supply current of an operating point.

.include drive.inc

vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa
