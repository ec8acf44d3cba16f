* ------------------------------------------------------------------------------
* extraction_core_select.spice
* Stand-in core extraction with select lines beside the folds
* ------------------------------------------------------------------------------
* csa_core, extracted by Magic
* folda: 2 + 0.75 fF to select lines, 1 fF to en, 8.75 fF in all;
* foldb: 0.25 fF to a select line, 4.25 fF in all
.subckt csa_core inp inn out trim0 trim4 en vdd vss
Cw0 folda xdac_sela3 2f
Cw1 selb0 folda 0.75e-15
Cw2 folda en 1f
Cw3 folda vdd 5f
Cw4 foldb xdac_selb4 0.25f
Cw5 foldb xdac_selector 4f
.ends csa_core
