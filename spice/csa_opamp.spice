* ---------------------------------------------------------------------------
* csa_opamp.spice  folded-cascode two-stage op-amp, cascode compensated
* ---------------------------------------------------------------------------
* inp drives the foldb side, so a rise of inp raises out. Cc returns from
* out to foldb, the source of the cascode under x: no path from vdd through
* Cc to out, and no right-half-plane zero. Each nf is the finger count that
* layout/csa_opamp.tcl draws, so the schematic bins its devices as drawn.

.subckt csa_opamp inp inn out folda foldb ib vdd vss

* local biases, ib mirrored 1:1 (3.5 / 5.0 / 7.3 uA at ss_cold / tt / ff_hot)
xmpb   ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn   vbn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb   vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp8   vb8  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn8d  vb8  vb8  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold cascode bias
* Vgs of the long, strongly inverted diode less M4's weak-inversion Vgs puts
* the folds 55..70 mV above the sinks' Vdsat at every corner (0.36 V at
* ss_cold, 0.51 V at tt, 0.70 V at ff_hot_lv), under the input pair's limit
* of about 0.78 V at ff_hot_lv. A higher fold at tt costs noise from M3.
xmpc   vcn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc   vcn  vcn  vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=10 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* vcn bypass: the cascodes' Cgs would otherwise pull vcn along with the
* folds above a few MHz and lower the fold pole
xcn    vcn  vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail, 19.9 uA at tt (13.7 ss_cold, 29.0 ff_hot)
xm0    tail ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* input pair, four units a side, each in its own well tied to tail
xm1a1  folda inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1a2  folda inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1a3  folda inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1a4  folda inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1b1  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1b2  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1b3  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm1b4  foldb inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* folding sinks, 15.3 uA at tt (10.9 ss_cold, 21.8 ff_hot), long and strongly inverted
xm3a   folda vbn vss  vss  sky130_fd_pr__nfet_01v8 w=4.5 l=9 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3b   foldb vbn vss  vss  sky130_fd_pr__nfet_01v8 w=4.5 l=9 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58

* folding cascodes, 4.6 uA at tt (3.4 ss_cold, 6.4 ff_hot)
* Wide and weakly inverted: a low Vgs4 keeps vcn near 1.33 V at ff_hot_lv,
* so xmpc stays saturated at 1.62 V. Near triode it passes supply ripple
* to vcn and through the fold into Cc.
xm4a   ya   vcn  folda vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4b   x    vcn  foldb vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* self-cascode mirror load
* M6 shares M5's gate. Wide, short and weakly inverted, it runs at a much
* lower Vsg than the 64/2 M5, and the difference (0.16 V at ss_cold, 0.18 V
* at tt, 0.20 V at ff_hot_lv) is M5's Vsd, so no separate cascode bias has
* to track the lvt threshold spread of 0.21..0.68 V. M5 is sized for
* Vsg5 > Vdsat5 + Vdsat6 + 0.1 V on the diode side with Vdsat5 near 0.14 V at
* ff_hot_lv, which leaves M6B its room under Vsg7. Same current as M4.
xm5a   pa   ya   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm5b   pb   ya   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm6a   ya   ya   pa   vdd  sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=16 ad=64.96 as=64.96 pd=448.58 ps=448.58
xm6b   x    ya   pb   vdd  sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=16 ad=64.96 as=64.96 pd=448.58 ps=448.58

* second stage, 38 uA at tt (29 ss_cold, 57 fs_hot_lv)
* Low-Vt keeps x high enough at ss_cold. M8 at 14 um holds Vdsat7 near
* 0.16 V at fs_hot_lv with out at 1.4 V (56 mV of margin), yet Vsg7 (0.31 V
* there) still holds Vsd5 + Vdsat6 on x.
xm7    out  x    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm8    out  vb8  vss  vss  sky130_fd_pr__nfet_01v8 w=14 l=1 nf=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* indirect compensation into the fold node under x, bottom plate on out
xcc    foldb out  sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* x to vdd: slows the output loop so the fold pole damps it, and holds
* the output device's gate to its source at high frequency
xcx    x    vdd  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends csa_opamp
