* ------------------------------------------------------------------------------
* trim_cells_garbled.spice
* Stand-in case: a cells file cut short and garbled
* ------------------------------------------------------------------------------

.param standin_offset = 1.75m
.param standin_step   = -0.6m
.param standin_drift  = 4u
.param standin_supply = 150u
.subckt csa_bias ib_amp ib_dac en vdd vss
xbias ib_amp vss csa_missing_cell
r1 ib_amp
