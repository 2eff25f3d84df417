* current-steering charge pump, 6-bit code of 5 uA units, offset sink, hold and window comparators

* logic inverter, L 0.15
.subckt charge_pump_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends charge_pump_inv

* one code bit, gates of the bit's sources from the bias lines or off to the rails
.subckt charge_pump_bit en vbn vbp gn gp vdd vss
Xi en enb vdd vss charge_pump_inv
XMtn1 vbn en gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtn2 vbn enb gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtn3 gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp1 vbp en gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp2 vbp enb gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp3 gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends charge_pump_bit

.subckt charge_pump up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold iunit vmid vtune vt_low vt_high vdd vss

* unit reference, L 2 for matching and output resistance, W 8 for 0.12 V saturation
* The 10 uA from the bias block feeds two units, so a code step is 5 uA. The VCO's highest
* Kvco in the window, 150 to 200 MHz/V, then trims to code 11 to 15 and its lowest, 40 MHz/V,
* to code 55 for the loop gain of 220 uA at 50 MHz/V.
XMdi iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* pmos reference at 2 units, W 20 for 0.16 V saturation
XMnr vbp iunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* code bits
Xb0 icp0 iunit vbp gn0 gp0 vdd vss charge_pump_bit
Xb1 icp1 iunit vbp gn1 gp1 vdd vss charge_pump_bit
Xb2 icp2 iunit vbp gn2 gp2 vdd vss charge_pump_bit
Xb3 icp3 iunit vbp gn3 gp3 vdd vss charge_pump_bit
Xb4 icp4 iunit vbp gn4 gp4 vdd vss charge_pump_bit
Xb5 icp5 iunit vbp gn5 gp5 vdd vss charge_pump_bit

* up source, units as the pmos reference
* m makes the copies and mult scales the kit's mismatch, since this ngspice ignores mult in the value
XMu0 su gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=1 mult=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMu1 su gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMu2 su gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMu3 su gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMu4 su gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=16 mult=16 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMu5 su gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=32 mult=32 ad=5.8 as=5.8 pd=40.6 ps=40.6

* dn sink, units as the reference diode
XMd0 sd gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=1 mult=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMd1 sd gn1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMd2 sd gn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMd3 sd gn3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMd4 sd gn4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMd5 sd gn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=32 mult=32 ad=2.32 as=2.32 pd=16.6 ps=16.6

* offset sink, a copy of the dn sink so that both add
XMo0 so gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=1 mult=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMo1 so gn1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMo2 so gn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMo3 so gn3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMo4 so gn4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMo5 so gn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=32 mult=32 ad=2.32 as=2.32 pd=16.6 ps=16.6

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
* cascode gates sit at vss: the pmos threshold near 1 V keeps the folding nodes about 0.5 V under vdd
* auxiliary tails and loads at two units, 10 uA as before
XMbt bt iunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMb1 f1 vtune bt vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMb2 f2 dump bt vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMf2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMc1 b1 vss f1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 b2 vss f2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm2 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm1 b1 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage sources the offset sink's idle current, up to 2 Icp (630 uA) at code 63
XMb5 dump b1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMb6 dump iunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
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
XMlt lt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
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
XMht ht iunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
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
