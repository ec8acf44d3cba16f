* ---------------------------------------------------------------------------
* csa_bias.spice  constant-gm beta-multiplier bias with start-up and shutdown
* ---------------------------------------------------------------------------
* en = 1 runs the bias; en = 0 stops every branch: the PMOS gate lines pg and
* pc go to vdd, the NMOS lines ng, nd, vcas and d to vss, and the start-up
* chain is cut at its gates with su held low, so xmst cannot fight the pull-up.

.subckt csa_bias ib_amp ib_dac en vdd vss

* shutdown: enb made here from the static pin
xeninvp enb   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static level, minimum size
xeninvn enb   en   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shutdown switches: L = 0.5 keeps their off leakage at 105 C far below the
* branch currents they sit beside; each line is a diode or a 0.8 pF node, so
* 1 um of width pulls it in well under a microsecond
xsdpg   pg    en   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ PTAT mirror off: every PMOS on pg stops
xsdpc   pc    en   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ CTAT mirror off
xsdng   ng    enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ PTAT diode and the ib_amp units off
xsdnd   nd    enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ sum diode and the ib_dac unit off
xsdcas  vcas  enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ both cascodes off: ib_dac floats and keeps the DAC line's level
xsdd    d     enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ CTAT follower xm2d off, so rc carries nothing
xsdsu   su    enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ start-up device xmst held off

* pmos mirror
* W/L 16 a side keeps the diode's Vsg near 1.2 V at ss, -40 C, so the wide
* NMOS still has 0.36 V of Vds at 1.62 V. An 8/2 unit draws a negative
* Eta0 warning at ff and 105 C, so the unit is 12/3.
xmp1   ng     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2   ng     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp3   ng     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp4   ng     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp5   pg     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp6   pg     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp7   pg     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp8   pg     pg  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos diode
* One 4/8 unit carries about 1 uA near weak inversion. The legs are built
* of the same unit, so they mirror it with Vdsat near 0.1 V.
xmn1   ng     ng  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2   ng     ng  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3   ng     ng  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4   ng     ng  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5   ng     ng  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wide nmos, K = 4
xmn6   pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn7   pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn8   pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn9   pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn10  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn11  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn12  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn13  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn14  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn15  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn16  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn17  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn18  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn19  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn20  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn21  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn22  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn23  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn24  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn25  pg     ng  rs   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source resistor
* Four 1.41 x 12.4 um units, 12.5 kOhm at tt and 27 C, set 5.4 uA a
* branch. The legs run their mirror units at 0.14 V of Vds against the
* diode's 0.66 V and give 7 % less, so 5.0 uA for ib_amp.
xr1    rs     r1  vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr2    r1     r2  vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr3    r2     r3  vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr4    r3     vss vss sky130_fd_pr__res_high_po w=1.41 l=12.4

* start-up
* The 80 um pull-up chain holds su at vdd while ng is low, so xmst pulls
* pg down. Once the core runs, the sense unit xms sinks about 1 uA against
* the chain's 0.09..0.24 uA, which holds su 6..16 mV above vss and leaves
* xmst below 10 pA. The chain's gates sit on enb: at vss when on, and at vdd
* in shutdown, so the chain draws nothing.
xmu1   su     enb u1   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2   u1     enb u2   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3   u2     enb u3   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4   u3     enb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms    su     ng  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst   pg     su  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* The 0.5/6 diode puts vcas one Vdsat and 59 mV or more above the mirror
* units' saturation at every corner. The 0.5/3 diode left the ib_amp
* units in triode at ff and 105 C (Vov 0.13..0.22 V: not weak inversion).
xmpc   vcas   pg   vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnc   vcas   vcas vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ib_amp leg, 5 uA
* A pin can sit as low as 0.22 V at ss, -40 C, 1.62 V, so the cascodes are
* wide and short and stay in weak inversion.
xmo1   ca     ng   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2   ca     ng   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3   ca     ng   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo4   ca     ng   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo5   ca     ng   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1   ib_amp vcas ca   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2   ib_amp vcas ca   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3   ib_amp vcas ca   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4   ib_amp vcas ca   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5   ib_amp vcas ca   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ctat current
* xm1d runs on one mirror unit of the PTAT current and xm2d holds its Vgs
* across rc, so I(rc) = Vgs/rc, 1.69 uA at tt and 27 C. This Vgs falls only
* from 0.70 V (ss, -40 C) to 0.67 V (ff, 105 C), and rc is res_high_po like
* the source resistor, so I(rc) follows 1/R as gm1 does. xcd sets the loop's
* dominant pole at d: 46 dB, 83 deg of phase margin at tt.
xmpd   d      pg   vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58           $ one mirror unit, PTAT
xm1d   d      vc   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ diode unit, so Vgs tracks ng
xm2d   pc     d    vc   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low Vt keeps d 0.24 V under vdd at ss, -40 C
xcd    d      vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   $ 0.8 pF
xrc1   vc     c1   vss sky130_fd_pr__res_high_po w=0.35 l=35.5                                            $ 11 units of 33.6 kOhm
xrc2   c1     c2   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc3   c2     c3   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc4   c3     c4   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc5   c4     c5   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc6   c5     c6   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc7   c6     c7   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc8   c7     c8   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc9   c8     c9   vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc10  c9     c10  vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xrc11  c10    vss  vss sky130_fd_pr__res_high_po w=0.35 l=35.5

* ctat mirror, 2 to 3
* Low Vt, because pc must stay 0.14 V above vc at ss, -40 C, 1.62 V. The
* units are 128 um2 each: lvt mismatch is 10.9 mV um, and in weak inversion
* a 4/2 unit gave about 10 % sigma on the mirrored current.
xmpc1  pc     pc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc2  pc     pc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc3  nd     pc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc4  nd     pc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc5  nd     pc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sum diode, ptat plus ctat
* The PTAT unit gives about 40 % of the sum at tt. That share keeps the
* DAC step, 2 Iu / gm1, within 591..660 uV over the five corners.
xmps   nd     pg   vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnd1  nd     nd   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnd2  nd     nd   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnd3  nd     nd   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnd4  nd     nd   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ib_dac leg, 0.92 uA at tt
* One unit under the four of the sum diode, cascoded like ib_amp. Every DAC
* unit shares this leg's current noise, which cancels at code 16 and
* reaches the output whole at codes 0 and 31, so the sum diode and its unit
* are long (24/16, not 4/8). The DAC's gate line sits lowest at ss, -40 C,
* 1.62 V with low resistors; there the wide unit and a narrow cascode share
* the room (38 mV for xmc6, 75 mV for xmo6).
xmo6   cd     nd   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmc6   ib_dac vcas cd   vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends csa_bias
