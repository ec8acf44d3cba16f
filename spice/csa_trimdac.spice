* ---------------------------------------------------------------------------
* csa_trimdac.spice  5-bit binary offset trim DAC into the folds
* ---------------------------------------------------------------------------

* ===========================================================================
* Unit cell
* ===========================================================================
* A long source of Iu from vdd and two switches that steer it to a or b. The
* switches also cascode the source, so Iu does not follow the fold voltage.
* Every pfet shares the n-well at vdd. Junction areas and perimeters carry
* no suffix because the kit sets scale to 1 um: written as 0.29p they would
* be scaled to nothing.

.subckt csa_trimdac_unit a b sela selb gate vdd

* source
xsrc1 t1   gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ a stack of three acts as L 48, beyond the models' L 20 bins
xsrc2 t2   gate t1  vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long for matching: at 48 nA the unit's current mismatch falls with L, not with W
xsrc3 mid  gate t2  vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ (about 0.8 % sigma at tt against 1.2 % for a stack of two)

* switches
xswa  a    sela mid  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak inversion keeps mid low, so the source has headroom
xswb  b    selb mid  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xswa

.ends csa_trimdac_unit

* ===========================================================================
* DAC
* ===========================================================================

.subckt csa_trimdac folda foldb trim0 trim1 trim2 trim3 trim4 ib en vdd vss

* bit logic
* sela = NAND(trim, en) steers a unit into folda, selb = NAND(trimb, en)
* into foldb; en = 0 opens both switches of every unit. Static levels, so
* minimum sizes.
xeninvp enb    en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeninvn enb    en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0  trimb0 trim0  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0  trimb0 trim0  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap0a  sela0  trim0  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap0b  sela0  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan0a  sela0  trim0  na0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan0b  na0    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp0a  selb0  trimb0 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp0b  selb0  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn0a  selb0  trimb0 nb0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn0b  nb0    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1  trimb1 trim1  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1  trimb1 trim1  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap1a  sela1  trim1  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap1b  sela1  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan1a  sela1  trim1  na1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan1b  na1    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp1a  selb1  trimb1 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp1b  selb1  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn1a  selb1  trimb1 nb1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn1b  nb1    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2  trimb2 trim2  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2  trimb2 trim2  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap2a  sela2  trim2  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap2b  sela2  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan2a  sela2  trim2  na2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan2b  na2    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp2a  selb2  trimb2 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp2b  selb2  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn2a  selb2  trimb2 nb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn2b  nb2    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3  trimb3 trim3  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3  trimb3 trim3  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap3a  sela3  trim3  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap3b  sela3  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan3a  sela3  trim3  na3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan3b  na3    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp3a  selb3  trimb3 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp3b  selb3  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn3a  selb3  trimb3 nb3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn3b  nb3    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4  trimb4 trim4  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4  trimb4 trim4  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap4a  sela4  trim4  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap4b  sela4  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan4a  sela4  trim4  na4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan4b  na4    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp4a  selb4  trimb4 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp4b  selb4  en      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn4a  selb4  trimb4 nb4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn4b  nb4    en      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* antenna diodes
* Each trim pin's line reaches the select gates of its bit's units across the
* array; a kit diode on the line, beside its inverter, lets it discharge.
xdant0  vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8  $ 0.45 x 0.45 um, the kit's smallest
xdant1  vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant2  vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant3  vss trim3 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant4  vss trim4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdanten vss en    sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8  $ en reaches the ten NAND gates along the logic row

* reference
* The sink at ib draws its current from N replicas of the unit, each
* diode-connected through its own a switch, so the gate line is ib itself
* and a replica's source sees nearly the Vsd of a steered unit. The a
* switches sit on enb: in shutdown they open, so no replica charges the
* line, which floats on its 14 pF at its level while the bias's sink is
* off, and a wake-up finds it there. Then Iu = I(ib) / N: to change Iu, add or remove xref lines (N = 19 gives
* 48 nA from the 0.92 uA sink at tt, a 0.62 mV step with the op-amp as
* drawn, the middle of the 0.54..0.70 mV window). A single wide diode is no substitute: at these
* sizes the kit's pfet_01v8 current is far from proportional to W or nf.
xref1   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref2   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref3   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref4   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref5   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref6   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref7   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref8   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref9   ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref10  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref11  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref12  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref13  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref14  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref15  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref16  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref17  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref18  ib   ib   enb vdd ib   vdd csa_trimdac_unit
xref19  ib   ib   enb vdd ib   vdd csa_trimdac_unit

* gate line decoupling
* Referenced to vdd, so ripple on vdd leaves Vsg of the units unchanged.
* The gates of the 51 sources (48 um2 each) add about 14 pF to vdd, which
* the sink slews at start-up.
xcgate  ib   vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, bottom plate on vdd

* bit 0, 1 unit
xu0     folda foldb sela0 selb0 ib   vdd csa_trimdac_unit

* bit 1, 2 units
xu1     folda foldb sela1 selb1 ib   vdd csa_trimdac_unit
xu2     folda foldb sela1 selb1 ib   vdd csa_trimdac_unit

* bit 2, 4 units
xu3     folda foldb sela2 selb2 ib   vdd csa_trimdac_unit
xu4     folda foldb sela2 selb2 ib   vdd csa_trimdac_unit
xu5     folda foldb sela2 selb2 ib   vdd csa_trimdac_unit
xu6     folda foldb sela2 selb2 ib   vdd csa_trimdac_unit

* bit 3, 8 units
xu7     folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu8     folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu9     folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu10    folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu11    folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu12    folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu13    folda foldb sela3 selb3 ib   vdd csa_trimdac_unit
xu14    folda foldb sela3 selb3 ib   vdd csa_trimdac_unit

* bit 4, 16 units
xu15    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu16    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu17    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu18    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu19    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu20    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu21    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu22    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu23    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu24    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu25    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu26    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu27    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu28    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu29    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit
xu30    folda foldb sela4 selb4 ib   vdd csa_trimdac_unit

* offset unit, to foldb whenever on
xu31    folda foldb vdd enb ib   vdd csa_trimdac_unit

.ends csa_trimdac
