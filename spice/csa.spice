* ---------------------------------------------------------------------------
* csa.spice  bilby-sense top level: bias, core and network
* ---------------------------------------------------------------------------
* Holds only the top subcircuit. Decks include the three leaf cells
* (csa_bias, csa_core, csa_network) ahead of this file. en = 1 runs the
* amplifier; en = 0 shuts the bias, op-amp and DAC down and holds out at vss.

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss

xbias  ib_amp ib_dac en vdd vss csa_bias
xcore  inp inn out ib_amp ib_dac trim0 trim1 trim2 trim3 trim4 en vdd vss csa_core
xnet   sp sn ref inp inn out vss csa_network

* estimated wire loads of the input nodes
cwinp  inp vss 50f
cwinn  inn vss 50f

.ends csa
