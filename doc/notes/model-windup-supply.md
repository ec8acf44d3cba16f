# Model: wind-up, a supply path right at two frequencies, and the bound's own failures

**Failure.** The design review's third round (case T7) found three faults in the model. Its dominant-pole
state had no bound, so in the step bench's power-up the model sat at 1.65 V for the whole 100 us at tt
while the transistors settle by 9 us. Its supply path, one pole fitted at 100 Hz and 1 MHz, was 18 dB
low at 100 kHz and 8 dB high at 3 MHz. Its swing limits were set 90 to 150 mV inside the transistors'.

**Cause.** The state `a0 vd / (1 + s/wp1)` integrated the overdrive of the supply ramp without limit, and only
the output clamp held out. The transistors' supply transfer has a flat input-referred part at low frequency,
a notch near 2 MHz and a peak near 9 MHz, which one pole cannot follow.

**Fix.** The state now carries a slew rate and a gain that falls to 0 at each swing limit, so it cannot pass
them. The supply path has an input term and a fifth-order output term, fitted by least squares to the
transistors' curve from 1 kHz to 10 MHz away from the two judged frequencies. The limits and knees are fitted
from a sweep past both rails. The records run on commit dd6bf28, with every cell as its schematic, reads
PSRR errors of 0.08 dB or less at 100 kHz and 3 MHz and settling ratios of 1.28 or less (model/README.md).

The bound itself failed three times before it held. These runs were made while the work was in progress, on
the schematic.

1. A shared knee, with the limits fitted by regression, gave vsat_hi = -10.6 mV at ff_hot. ngspice refused
   the parameter as out of bounds. At fs_hot_lv it gave vsat_lo = 27 mV against the transistors' 6.6 mV at
   -60 mV, so the model never entered their 15 mV band and the settling ratio read 21. The same version
   gated the drive by the knee, which cut the gain-bandwidth at mid-swing and raised the bandwidth error at
   ff_hot_lv from 0.77 % to 2.1 %. Fix: the limits are the sweep's ends, moved out by the gain left there.
   Each side has its own knee. The gain falls through the state's leak, normalised to 1 at vmid.
2. With the leak divided by g, ngspice accepted an operating point at the low limit whose residual on the
   state's node was huge, since it judges convergence by node voltages. A second, real equilibrium just
   past the low limit appeared when the side of g followed the state's position. Fix: the equation is
   written times g, and the side follows the drive's sign.
3. An unbounded g past a limit, over a span that vanishes when en falls, made the wall stiff enough that
   the state was thrown to -0.86 V. out fell to -0.74 V at the next wake-up. Fix: g is held within [-1, 1],
   the state's capacitance has a floor of 0.02, and the leak is divided by the enable state, so the state
   rests at vss while off.
