* The cells of a stand-in deck
.subckt csa_core inp inn out
.ends csa_core
