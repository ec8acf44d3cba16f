* ---------------------------------------------------------------------------
* csa_core.spice  op-amp and trim DAC: the drawn core
* ---------------------------------------------------------------------------
* The DAC steers its units into the op-amp's fold nodes; more current into
* folda raises out.

.include csa_opamp.spice
.include csa_trimdac.spice

.subckt csa_core inp inn out ib_amp ib_dac trim0 trim1 trim2 trim3 trim4 en vdd vss

xopamp inp inn out folda foldb ib_amp en vdd vss csa_opamp
xdac   folda foldb trim0 trim1 trim2 trim3 trim4 ib_dac en vdd vss csa_trimdac

.ends csa_core
