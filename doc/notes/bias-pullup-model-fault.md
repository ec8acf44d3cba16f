# Start-up pull-up sizes that the models reject at ss, -40 C

The start-up pull-up of `csa_bias` is a chain of long pfet_01v8 devices with their gates at vss. The first
sizes tried, W = 0.42 um and W = 1 um with L = 20 um, simulate at tt and ff, but at the ss corner and -40 C
ngspice stops with "Fatal: Pclm = ... is not positive" during the BSIM4 parameter check, and the run prints no
result at all.

Cause: the kit's binned pfet_01v8 parameters give a negative Pclm for those widths at L = 20 um once the ss
shift and the cold temperature are applied.

Fix: the chain uses W = 0.5 um, L = 20 um, four in series. These simulate at all four corners. The chain
carries 0.09 uA at ss, -40 C, 1.62 V, 0.16 uA at tt and 0.24 uA at ff, 105 C, 1.98 V.
