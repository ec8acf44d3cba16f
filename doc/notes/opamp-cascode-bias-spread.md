# Op-amp: fold-node voltage spread from the cascode bias

## Failure

With the constant-gm bias cell in place of an ideal source, the headroom bench showed the fold nodes at
0.36 V (ss_cold) and 0.80 V (ff_hot) with the NMOS cascode gate from a 1/12 um diode. At ff_hot the input pair
went into triode (|Vds| - |Vdsat| of -130 mV) with another sizing of that diode, while at ss_cold the sinks had
only 15 mV of margin with a third.

## Cause

The bias current moves from 3.5 uA (ss_cold) to 7.3 uA (ff_hot). A long, narrow diode in strong inversion
turns that into a large swing of its Vgs, while the cascode's own Vgs (a short device in weak inversion) and
the input pair's source voltage move the other way with temperature.

## Fix

The diode xmnc became 0.8/10 um, at about 1.5 times the sinks' current density, so vcn sits near the sinks'
Vdsat above the cascodes' Vgs. In the headroom bench the sinks then kept 70 mV at ss_cold and 105 mV at tt,
but the input pair only 18 mV at ff_hot. The later change of opamp-headroom-ff-hot.md made the cascodes
64/1 um and the diode 1.25/10 um, which holds the folds 55..70 mV above the sinks' Vdsat at every corner.

The output sink xm8 first shared the sinks' 9 um bias line and lost the bottom of the output swing (-57 mV
of margin at out = 0.4 V, tt). It now has its own 2/1 um diode xmn8d fed from ib.
