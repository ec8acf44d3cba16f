* The cells of a stand-in deck
* csa_core, extracted by Magic
.subckt csa_core inp inn out
.ends csa_core
