* current-steering charge pump, 6-bit code of 5 uA steps, offset sink, hold and window comparators

* logic inverter, L 0.15
.subckt charge_pump_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends charge_pump_inv

* one code bit: switches at the drains of the bit's up, dn and offset sources
.subckt charge_pump_bit en pu pd po su sd so vdd vss wp=0.5 wn=0.42
Xi en enb vdd vss charge_pump_inv
XMsu pu enb su vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMsd pd en sd vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMso po en so vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends charge_pump_bit

.subckt charge_pump up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid vtune vt_low vt_high vdd vss

* references, four units each at 2.5 uA
* A code step is two units (5 uA). The VCO's highest Kvco in the window trims to code 10 to 15
* and its lowest, 40 MHz/V, to code 55 for the loop gain of 220 uA at 50 MHz/V.
* Every mirror unit is W/L 4/4 (nmos) and 10/4 (pmos). Once the gate lines are filtered, the
* sources' own thermal noise is what reaches vtune, and L 4 cut it from 8.4 to 7.6 pA/rtHz at
* 1 MHz against W/L 8/2 and 20/2 (ss, code 17, up and offset sink on).
XMdi iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnr vbp iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate lines of the code sources, filtered to about 750 Hz once locked
* 8.5 Mohm and 25 pF. Without the filter the references' noise reached vtune scaled by the code.
* The shorting switches carry no DC, so 2 um settles the lines in under a microsecond.
Xlk locked lockedn vdd vss charge_pump_inv
XRfn iunit gn vss sky130_fd_pr__res_xhigh_po_0p35 l=1440
XCfn gn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.83 m=14 mult=14
XMsn iunit lockedn gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos line's capacitor to vdd, so its sources' gate-source voltage ignores the supply
XRfp vbp gp vss sky130_fd_pr__res_xhigh_po_0p35 l=1440
XCfp gp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=29.83 m=14 mult=14
XMsp vbp lockedn gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code bits, switch widths for about 30 mV at each bit's current
Xb0 icp0 pu0 pd0 po0 su sd so vdd vss charge_pump_bit wp=0.5 wn=0.42
Xb1 icp1 pu1 pd1 po1 su sd so vdd vss charge_pump_bit wp=1 wn=0.42
Xb2 icp2 pu2 pd2 po2 su sd so vdd vss charge_pump_bit wp=2 wn=0.75
Xb3 icp3 pu3 pd3 po3 su sd so vdd vss charge_pump_bit wp=4 wn=1.5
Xb4 icp4 pu4 pd4 po4 su sd so vdd vss charge_pump_bit wp=8 wn=3
Xb5 icp5 pu5 pd5 po5 su sd so vdd vss charge_pump_bit wp=16 wn=6

* up sources
* m makes the copies and mult scales the kit's mismatch, since this ngspice ignores mult in the value
XMu0 pu0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu1 pu1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu2 pu2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu3 pu3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu4 pu4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=32 mult=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu5 pu5 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=64 mult=64 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dn sources
XMd0 pd0 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd1 pd1 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2 pd2 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3 pd3 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4 pd4 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd5 pd5 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58

* offset sink, a copy of the dn sources so that both add
XMo0 po0 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo1 po1 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo2 po2 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo3 po3 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo4 po4 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo5 po5 gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches, sized for 50 mV at code 63 in triode; at the window top they run as cascodes
XMuo vtune upb su vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMud dump up su vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMdo vtune dn sd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMdd dump dnb sd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* offset switches, local complementary drive
* the always-on pass gate matches the first inverter's delay so the two switches cross together
Xof1 offs offs1 vdd vss charge_pump_inv wn=0.84 wp=1.68
Xof2 offs1 offsi vdd vss charge_pump_inv wn=1 wp=2
XMop offs vdd offst vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMoq offs vss offst vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xof3 offst offsn vdd vss charge_pump_inv wn=1 wp=2
XMoo vtune offsi so vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMod dump offsn so vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* dump buffer, native input pair folded into pmos cascodes so the input spans the whole window
* Folding nodes held at vdd - 0.3 V by the cascode bias below. With the cascode gates at vss they
* sat one pmos threshold up, and hot at ff the pair left saturation near the window top.
* tails and loads at four units, 10 uA
XMbt bt iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1 f1 vtune bt vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMb2 f2 dump bt vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMf2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc1 b1 vcas f1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 b2 vcas f2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias: a replica cascode at the same 5 uA whose source sits 60 kohm under vdd
XRcs vdd fr vss sky130_fd_pr__res_xhigh_po_0p35 l=10.2
XMcr vcas vcas fr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcn vcas iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm2 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm1 b1 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage sources the offset sink's idle current, up to 2 Icp (630 uA) at code 63
XMb5 dump b1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMb6 dump iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCc b1 dump sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 mult=2

* hold, so that the filter's R2 sets the settling
* vmid must supply about 50 uA while C2 recharges
* With vmid near 0.9 V the PMOS has about 0.9 V of VSG against |Vth| 1.06 to 1.3 V and stays
* off, so the NMOS carries hold. W 8 gives it under 1 kohm at ss, -40 C, where W 2 had 4 to
* 5 kohm, and it brought 0 V to within 10 mV of vmid in 1.75 us at ff, -40 C, against 2.26 us.
Xhi hold holdn vdd vss charge_pump_inv
XMhn vtune hold vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhp vtune holdn vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window references, 0.25 and 0.75 of vdd, about 4.5 uA through 400 k
XRr1 vdd refh vss sky130_fd_pr__res_xhigh_po_0p35 l=17
XRr2 refh refl vss sky130_fd_pr__res_xhigh_po_0p35 l=34
XRr3 refl vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17

* low comparator, pmos pair for the low input range
* 10 uA tail from a pmos unit, L 1 pairs and mirrors for a few mV of offset
XMlt lt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMl1 l1 vtune lt vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMl2 l2 refl lt vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMl3 l1 l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMl4 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xli1 l2 l3 vdd vss charge_pump_inv
Xli2 l3 l4 vdd vss charge_pump_inv
Xli3 l4 vt_low vdd vss charge_pump_inv wn=0.84 wp=1.68

* high comparator, nmos pair for the high input range, sized as the low one
* The mirror load is lvt. With standard PMOS, whose threshold is near 1.2 V at ss, -40 C, the
* diode's drop at 1.71 V left the pair no drain-source voltage and vt_high never rose over a
* ramp to 1.51 V there, while the low comparator still switched at 0.428 V.
XMht ht iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh1 h1 vtune ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMh2 h2 refh ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMh3 h1 h1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMh4 h2 h1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
Xhi1 h2 h3 vdd vss charge_pump_inv
Xhi2 h3 vt_high vdd vss charge_pump_inv wn=0.84 wp=1.68

* wire estimates
Cwvtune vtune vss 30f
Cwdump dump vss 30f
Cwsu su vss 20f
Cwsd sd vss 20f
Cwso so vss 20f
Cwiunit iunit vss 20f
.ends charge_pump
