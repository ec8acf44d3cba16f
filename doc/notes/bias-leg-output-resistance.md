# Bias legs lost their accuracy at low pin voltage

The output legs of `csa_bias` were first plain mirrors of the 4/8 um NMOS unit. Each pin sits at vdd
less the Vsg of a PMOS diode (pfet_01v8, W = 2 um L = 1 um at 5 uA and W = 1 um L = 4 um at 1 uA), which is
between 0.22 V (ss, -40 C, 1.62 V, res low) and 0.79 V (ff, 105 C, 1.98 V) rather than near 1 V. The schematic
was simulated with the pin swept over 0.30..0.80 V, and the leg current moved 2.0 % at tt and 2.7 % at ss, -40 C.
Drain-induced barrier lowering sets this slope. A longer channel of 16 or 20 um improved it only to about 1.7 %.

Cause: a single long device in weak inversion has too little output resistance for the pin's real range.

Fix: each leg has a wide, short cascode (4/1 um units, one per mirror unit) whose gate `vcas` comes from a
0.5/3 um diode fed by 0.7 uA from the PMOS mirror. The mirror units keep 0.11..0.17 V of Vds, so the
cascode still saturates with the pin at 0.22 V. In the same sweep the leg current now moves at most 0.54 % at
tt and 0.84 % (ib_amp) or 1.03 % (ib_dac) at ff, 105 C. The mirror units run at 0.14 V against the diode's
0.66 V, so the legs give about 7 % less than a branch. The source resistor was shortened from 13 to 12.4 um
to bring ib_amp back to 5.0 uA at tt and 27 C.
