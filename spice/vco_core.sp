* NMOS cross-coupled LC VCO core with filtered tail
.subckt vco_core outp outn vtune vgate ibias pre vdd vss

* cross-coupled pair
* L 0.3 because the pair's flicker upconverts through the waveform's asymmetry (the ISF's DC term)
* W 640 for the start-up margin, 2.65x at ss 125C on the extracted core with the bias block's
* PTAT share of the tail; wider adds capacitance, and at the lower frequency the coil loses
* more, so it buys little
* 64 fingers of 10 um, 32 shared drains and 33 sources
xpairp outp outn tail vss sky130_fd_pr__nfet_01v8 w=640 l=0.3 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.2
xpairn outn outp tail vss sky130_fd_pr__nfet_01v8 w=640 l=0.3 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.2

* tail mirror
* ratio 40 at equal density, L 1 for flicker and output resistance
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.3 ps=20.6
xtail tail tgate vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* tail-noise filter
* 50k and 10 pF put the gate pole near 300 kHz, well inside the loop bandwidth
xrfilter ibias tgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=16
xcfilter tgate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* filter bypass during the bias block's start pulse
* 2k against the 50k, so tgate follows the diode in 20 ns instead of 0.46 us
xsfilter ibias pre tgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 pF shorts the tail device's noise near twice the carrier, which the pair mixes to the
* carrier's sidebands ("LC VCO phase noise", section 5)
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* segmented varactor, wells on vtune through a local filter
* Five segments with gates 0.15 V apart, so their C-V steps tile the window. The upper
* segments are larger because the highest gate can sit only about 0.2 V under vdd at ss,
* which leaves the top of the window on the tails of the steps. Each pair of gates is
* AC-coupled through MIM at 5x its Cmax and fed from its ladder tap through 300k.
* m on the kit device, since LVS takes no vm as a multiplier; repeated instances simulate the
* same but twice as slowly.
xvarp0 gp0 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=7
xvarn0 gn0 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=7
xcp0 outp gp0 sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xcn0 outn gn0 sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xrgp0 gp0 vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xrgn0 gn0 vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xvarp1 gp1 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=6
xvarn1 gn1 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=6
xcp1 outp gp1 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xrgp1 gp1 gt3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xrgn1 gn1 gt3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xvarp2 gp2 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=4
xvarn2 gn2 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=4
xcp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=15.0 l=15.0
xcn2 outn gn2 sky130_fd_pr__cap_mim_m3_1 w=15.0 l=15.0
xrgp2 gp2 gt2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xrgn2 gn2 gt2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xvarp3 gp3 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=3
xvarn3 gn3 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=3
xcp3 outp gp3 sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
xcn3 outn gn3 sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
xrgp3 gp3 gt1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xrgn3 gn3 gt1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xvarp4 gp4 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=2
xvarn4 gn4 wells vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=2
xcp4 outp gp4 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcn4 outn gn4 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xrgp4 gp4 gt0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xrgn4 gn4 gt0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=95

* gate ladder under vgate
* vgate is the top tap, and a plain divider to vss gives about 0.15 V a step at 2 uA.
* The ladder has no current source on it: one on a tap let Newton steps of the operating
* point drive the varactor's cosh out of range.
xl3 vgate gt3 vss sky130_fd_pr__res_high_po_1p41 l=309
xl2 gt3 gt2 vss sky130_fd_pr__res_high_po_1p41 l=309
xl1 gt2 gt1 vss sky130_fd_pr__res_high_po_1p41 l=309
xl0 gt1 gt0 vss sky130_fd_pr__res_high_po_1p41 l=309
xl5 gt0 vss vss sky130_fd_pr__res_high_po_1p41 l=1545
* tap caps to vss
xct3 gt3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct2 gt2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct1 gt1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct0 gt0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* start ladder
* During the bias block's start pulse a 4x ladder (each segment a quarter long) sits beside
* the ladder through transmission gates, and the bias block's 4x vgate copy feeds it, so the
* taps, their caps and the varactor gates charge 5x faster to the same voltages.
xpreb preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gates 2/4 um, a few hundred ohm against 17.5k
xsl3n vgate pre sl3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl3p vgate preb sl3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs3 sl3 gt3 vss sky130_fd_pr__res_high_po_1p41 l=77.25
xsl2n gt3 pre sl2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl2p gt3 preb sl2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs2 sl2 gt2 vss sky130_fd_pr__res_high_po_1p41 l=77.25
xsl1n gt2 pre sl1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl1p gt2 preb sl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 sl1 gt1 vss sky130_fd_pr__res_high_po_1p41 l=77.25
xsl0n gt1 pre sl0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl0p gt1 preb sl0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs0 sl0 gt0 vss sky130_fd_pr__res_high_po_1p41 l=77.25
* bottom segment's switch at vss, an NMOS alone
xrs5 gt0 sl5 vss sky130_fd_pr__res_high_po_1p41 l=386.25
xsl5n sl5 pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* well filter
* The tank's common-mode current at twice the carrier flows into the wells. The local MIM
* takes it and 2k keeps it off vtune, with the pole near 80 MHz, far above the loop.
xrw vtune wells vss sky130_fd_pr__res_high_po_1p41 l=8.5
xcw wells vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends vco_core
