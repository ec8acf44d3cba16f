# Model: the supply path referred to the input could not follow the transistors

**Failure.** The first cut of `model/csa.va` added the supply ripple at the op-amp's input, as
psr0 (1 + s/wz): an input-referred path with one zero. At tt the fit stopped with "the supply path rises
149 times from 10000 to 1e+06 Hz: steeper than one zero" (`signoff sim signoff/csa.toml model --corner tt`,
extracted core).

**Cause.** The transistors' input-referred PSRR is flat at 96 dB up to about 2 kHz and falls 20 dB a
decade from there to 45.8 dB at 1 MHz (tt): the supply reaches the output through the output stage, and
the loop divides it by 1 + T, whose dominant pole sits near 1 kHz. Referred to the input through the
closed loop, that path needs a zero at the loop's dominant pole, and a single zero fitted at 10 kHz and
1 MHz cannot give the 149 times between them.

**Fix.** The supply is added at the op-amp's output before the loop, as psr0 (1 + s/wz) / (1 + s/wp),
so the model's loop divides it by its own 1 + T. Fitted at 100 Hz and 1 MHz, it needs one pole near
0.17..0.21 MHz at the five corners and gives the transistors' 1 MHz figure within 0.01 dB.
