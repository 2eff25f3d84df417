* tri-state phase-frequency detector with offset pulse and lock flags

* gates, L 0.15 throughout, junction areas for 0.29 um diffusion ends
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_inv

* 2x nmos for the series stack
.subckt pfd_nand2 a b y vdd vss k=1
XMna y a s1 vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
XMnb s1 b vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
.ends pfd_nand2

* 3x nmos for the series stack
.subckt pfd_nand3 a b c y vdd vss k=1
XMna y a s1 vss sky130_fd_pr__nfet_01v8 w={1.26*k} l=0.15 ad={0.37*k} as={0.37*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
XMnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w={1.26*k} l=0.15 ad={0.37*k} as={0.37*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
XMnc s2 c vss vss sky130_fd_pr__nfet_01v8 w={1.26*k} l=0.15 ad={0.37*k} as={0.37*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.24*k} as={0.24*k} pd={1.68*k+0.58} ps={1.68*k+0.58}
.ends pfd_nand3

* 2x pmos for the series stack
.subckt pfd_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb y b s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends pfd_nor2

* always-on transmission gate, matches an inverter's delay
.subckt pfd_pass a y vdd vss
XMn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp a vss y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends pfd_pass

* edge-triggered D flip-flop with active-low clear, six-NAND form
.subckt pfd_dff d clk clrn q qb vdd vss k=1
X1 n4 n2 n1 vdd vss pfd_nand2 k={k}
X2 n1 clk clrn n2 vdd vss pfd_nand3 k={k}
X3 n2 clk n4 n3 vdd vss pfd_nand3 k={k}
X4 n3 d clrn n4 vdd vss pfd_nand3 k={k}
X5 n2 qb q vdd vss pfd_nand2 k={k}
X6 q n3 clrn qb vdd vss pfd_nand3 k={k}
.ends pfd_dff

* complementary driver pair for a steering switch pair
.subckt pfd_pair q out outb vdd vss
X1 q qn vdd vss pfd_inv wn=0.84 wp=1.68
X2 qn out vdd vss pfd_inv wn=1 wp=2
X3 q qt vdd vss pfd_pass
X4 qt outb vdd vss pfd_inv wn=1 wp=2
* weak cross-couple pulls the crossing together
X5 out outb vdd vss pfd_inv wn=0.42 wp=0.42
X6 outb out vdd vss pfd_inv wn=0.42 wp=0.42
.ends pfd_pair

.subckt pfd ref div up upb dn dnb offs late wide vdd vss

* input buffers
Xbr1 ref refn vdd vss pfd_inv
Xbr2 refn refi vdd vss pfd_inv wn=0.84 wp=1.68
Xbd1 div divn vdd vss pfd_inv
Xbd2 divn divi vdd vss pfd_inv wn=0.84 wp=1.68

* phase flip-flops
* 3x gates for a short reset
Xfup vdd refi clrn qu qub vdd vss pfd_dff k=3
Xfdn vdd divi clrn qd qdb vdd vss pfd_dff k=3

* reset path with no added delay, the gates alone give about 0.28 ns of minimum pulse at tt
Xrst qu qd clrn vdd vss pfd_nand2 k=4

* flip-flop outputs buffered off the reset loop
Xqu qu qun vdd vss pfd_inv wn=0.84 wp=1.68
Xqd qd qdn vdd vss pfd_inv wn=0.84 wp=1.68

* pump drivers, fed inverted
Xpu qun upb up vdd vss pfd_pair
Xpd qdn dnb dn vdd vss pfd_pair

* offset timer, charges through the resistor while ref is high and resets at once when it falls
* switch small beside the 19 k resistor
XMoc tor refn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* length trimmed for 1.5 ns at tt
XRo tor ton vss sky130_fd_pr__res_high_po_0p35 l=13.2
XMod ton refn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 fF, large beside the inverter's gate
XCo ton vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xot ton tonn vdd vss pfd_inv
Xog refi tonn offsn vdd vss pfd_nand2
Xob offsn offs vdd vss pfd_inv wn=1 wp=2

* late, sampled when offs falls
* pending is up without dn and outside reset, so a div edge just before the sample counts as arrived
Xlu qun qub2 vdd vss pfd_inv
Xlp qub2 qdn clrn pendn vdd vss pfd_nand3
Xli pendn pend vdd vss pfd_inv
* the clock waits as long as the div flip-flop takes to answer, so div itself is what meets offs's fall
Xlc1 offsn lc1 vdd vss pfd_inv
Xlc2 lc1 lc2 vdd vss pfd_inv
Xlc3 lc2 lc3 vdd vss pfd_inv
Xlc4 lc3 lc4 vdd vss pfd_inv
Xlc5 lc4 lc5 vdd vss pfd_inv
Xlc6 lc5 lc6 vdd vss pfd_inv
Xlc7 lc6 lc7 vdd vss pfd_inv
Xlc8 lc7 lclk vdd vss pfd_inv
Xlf pend lclk vdd lq lqb vdd vss pfd_dff
Xlb lqb late vdd vss pfd_inv wn=0.84 wp=1.68

* wide window, same timer form as the offset so both track over corners
Xwx qun qdn any vdd vss pfd_nand2
Xwy any anyn vdd vss pfd_inv
XMwc twr anyn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* length for about 3.5 ns with the same 100 fF
XRw twr tw vss sky130_fd_pr__res_high_po_0p35 l=46
XMwd tw anyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCw tw vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xwt tw twn vdd vss pfd_inv
Xwt2 twn over vdd vss pfd_inv

* wide holds a late pulse until the next sample, and a pulse still running at the sample
Xws vdd over wclrn sq sqb vdd vss pfd_dff
Xwo sqb twn wd vdd vss pfd_nand2
Xwf wd offsn vdd wq wqb vdd vss pfd_dff
Xwb wqb wide vdd vss pfd_inv wn=0.84 wp=1.68

* clear of the held pulse just after the sample
* the loaded odd chain sets a clear pulse of about 200 ps
Xwc1 offsn wc1 vdd vss pfd_inv
Xwc2 wc1 wc2 vdd vss pfd_inv
Xwc3 wc2 wc3 vdd vss pfd_inv
Xwc4 wc3 wc4 vdd vss pfd_inv
Xwc5 wc4 wc5 vdd vss pfd_inv
Xwc6 wc5 wc6 vdd vss pfd_inv
Xwc7 wc6 wc7n vdd vss pfd_inv
Cwc3 wc3 vss 3f
Cwc4 wc4 vss 3f
Cwc5 wc5 vss 3f
Cwc6 wc6 vss 3f
Xwcn wc2 wc7n wclrn vdd vss pfd_nand2

* wire estimates
Cwup up vss 8f
Cwupb upb vss 8f
Cwdn dn vss 8f
Cwdnb dnb vss 8f
Cwoffs offs vss 8f
Cwqu qu vss 2f
Cwqd qd vss 2f
Cwclrn clrn vss 3f
.ends pfd
