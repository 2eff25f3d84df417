* 4-bit binary switched-capacitor bank
.subckt vco_bank outp outn b0 b1 b2 b3 vdd vss

* fixed part of the tank
* sets bands 7 and 8 either side of 2.41 GHz at vmid, tt 27C, with the coil's 2 nH
xfixed outp outn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* off-drain bias near mid-supply, held to vss by the MIM
* An off switch's drains swing about 0.7 V either side of this level at ff, 1.89 V, -40 C.
* Near vdd/2 the peak stays well under 1.8 V against the grounded gate and the trough
* clear of forward bias. The 2.2 Mohm divider draws under 1 uA, and with 0.8 pF the 10 MHz
* supply ripple reaches voff about 28 times smaller.
xdivu vdd voff vss sky130_fd_pr__res_xhigh_po w=0.69 l=345
xdivd voff vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=345
xcoff voff vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bit 0, unit 89 fF each side for a 24 MHz step at mid band
* switch W 24 keeps the on-state Q above 40
* an off bit passes voff to the drains' resistors, an on bit grounds them
xinvn0 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn0 h0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp0 voff b0 h0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap0p outp d0p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xcap0n outn d0n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xsw0 d0p g0 d0n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=3.5 pd=28.6 ps=28.6
xrb0p d0p h0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xrb0n d0n h0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32

* bit 1
xinvn1 g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn1 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp1 voff b1 h1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1p outp d1p sky130_fd_pr__cap_mim_m3_1 w=9.28 l=9.28
xcap1n outn d1n sky130_fd_pr__cap_mim_m3_1 w=9.28 l=9.28
xsw1 d1p g1 d1n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=7 as=7 pd=55.7 ps=55.7
xrb1p d1p h1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xrb1n d1n h1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32

* bit 2
xinvn2 g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 voff b2 h2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2p outp d2p sky130_fd_pr__cap_mim_m3_1 w=13.19 l=13.19
xcap2n outn d2n sky130_fd_pr__cap_mim_m3_1 w=13.19 l=13.19
xsw2 d2p g2 d2n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14 as=14 pd=111 ps=111
xrb2p d2p h2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xrb2n d2n h2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32

* bit 3
xinvn3 g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn3 h3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp3 voff b3 h3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap3p outp d3p sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xcap3n outn d3n sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xsw3 d3p g3 d3n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=28 as=28 pd=222 ps=222
xrb3p d3p h3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xrb3n d3n h3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=32

.ends vco_bank
