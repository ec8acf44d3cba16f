* ---------------------------------------------------------------------------
* csa_opamp.spice  folded-cascode two-stage op-amp, cascode compensated
* ---------------------------------------------------------------------------
* inp drives the foldb side, so a rise of inp raises out. Cc returns from
* out to foldb, the source of the cascode under x: no path from vdd through
* Cc to out, and no right-half-plane zero. Each nf is the finger count that
* layout/csa_opamp.tcl draws, so the schematic bins its devices as drawn.
* en = 0 shuts it down: the gate line ib and M7's gate x go to vdd, so no
* PMOS source conducts, and out is pulled to vss.

.subckt csa_opamp inp inn out folda foldb ib en vdd vss

* shutdown: enb made here from the static pin
xeninvp enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static level, minimum size
xeninvn enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdib   ib   en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ gate line to vdd: tail, sinks' and cascode bias off
xsdx    x    en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M7 off; 0.5 um keeps its leakage into x (on) far below the load's uA
xsdout  out  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ holds out at vss, some kOhm against M7's off leakage

* local biases, ib mirrored 1:1 (3.7 / 5.2 / 7.7 uA at ss_cold / tt / ff_hot)
xmpb   ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn   vbn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb   vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=7 l=18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp8   vb8  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn8d  vb8  vb8  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold cascode bias
* Vgs of the long, strongly inverted diode less M4's weak-inversion Vgs puts
* the folds 95..130 mV above the sinks' Vdsat at every corner, with vcn low
* enough that xmpc keeps 120 mV of room at fs_hot_lv. A longer diode lifts
* vcn into xmpc's triode there, and xmpc's ripple then reaches the folds.
xmpc   vcn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc   vcn  vcn  vss  vss  sky130_fd_pr__nfet_01v8 w=1.9 l=10 ad=0.551 as=0.551 pd=4.38 ps=4.38

* vcn bypass: the cascodes' Cgs would otherwise pull vcn along with the
* folds above a few MHz and lower the fold pole
xcn    vcn  vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail, 19.8 uA at tt (13.2 ss_cold, 28.0 ff_hot)
xm0    tail ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* input pair, four units a side, each in its own well tied to tail
* 45 um2 a unit for flicker; larger units load inp and inn past the input
* pole's budget and cost phase margin
xm1a1  folda inn tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1a2  folda inn tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1a3  folda inn tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1a4  folda inn tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1b1  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1b2  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1b3  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm1b4  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* folding sinks, 2.6 x ib (13.3 uA at tt)
* Long and strongly inverted, so their flicker, the op-amp's largest noise
* source, falls as 1/L^2. 18 um is near the kit's longest bin. The ratio to
* the half tail leaves the load 2.0..4.7 uA over the corners.
xm3a   folda vbn vss  vss  sky130_fd_pr__nfet_01v8 w=18 l=18 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm3b   foldb vbn vss  vss  sky130_fd_pr__nfet_01v8 w=18 l=18 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* folding cascodes, at the load's current
* Wide and weakly inverted: a low Vgs4 keeps vcn low, so xmpc stays
* saturated at 1.62 V. Near triode it passes supply ripple to vcn and
* through the fold into Cc.
xm4a   ya   vcn  folda vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4b   x    vcn  foldb vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* mirror load
* A simple low-Vt mirror: on the x side M5B has all of Vsg7 (0.31 V at
* fs_hot_lv) for one Vdsat, so it keeps 94 mV of room where a cascoded load
* had 14. Both mirror devices sit at nearly the Vsd of M7's Vsg, so there is
* no systematic offset from their output conductance. L = 8 sets the first
* stage's gain; a wider or longer M5 lowers the mirror pole at ya and costs
* phase margin.
xm5a   ya   ya   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm5b   x    ya   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* second stage, 41 uA at tt (32 ss_cold, 63 fs_hot_lv)
* Low-Vt keeps x high enough at ss_cold. At 176 um M7 keeps 59 mV of room
* with out at 1.4 V and 1.62 V at fs_hot_lv; wider, it lowers Vsg7 and
* with it M5B's room.
xm7    out  x    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=176 l=1 nf=10 ad=51.04 as=51.04 pd=352.58 ps=352.58
xm8    out  vb8  vss  vss  sky130_fd_pr__nfet_01v8 w=14 l=1 nf=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* indirect compensation into the fold node under x, bottom plate on out
xcc    foldb out  sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* x to vdd: holds the output device's gate to its source at high
* frequency; larger, it lowers the phase margin
xcx    x    vdd  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends csa_opamp
