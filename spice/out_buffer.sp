* Lonsac output buffer: tank pair and inverter chains on a regulated native follower rail
.subckt out_buffer inp inn en vref clk_out div_in vdd vss

* enable inverter
* minimum logic inverter on vdd, drives only gates
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rail follower
* A plain native follower gives only about 18 dB at 10 MHz (gm/gds near 9 at L = 0.5 um),
* so an error amplifier drives its gate and holds the rail near 14/13 of vref, 1.45 V. The
* rail then moves with vdd by about the amplifier load's gds over the pair's gm.
* We need 1.4 V or more: at ss -40C the lvt chain stops toggling at 0.3 V input below about
* 1.39 V. Three natives at L = 0.5 um keep the gate-source voltage near zero, so the gate
* stays 0.18 V under vdd at 1.71 V; three devices because the kit's bins end at 100 um
xnfa vdd gate rail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnfb vdd gate rail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnfc vdd gate rail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 2.4 GHz switching charge reservoir, 20 pF
xcr rail vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* error amplifier
* NMOS pair with vref on one side and the divided rail on the other, PMOS mirror to vdd
* pair at L = 0.5 um for offset, about 1 mS each at 50 uA
xnpr ma vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpf gate sense tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L = 1 um load for a low gds, which sets the rejection; wide so that it stays
* saturated with the gate 0.18 V under vdd at 1.71 V
xpld ma ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xplo gate ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* rail sense divider, one unit over thirteen, about 20 uA
xrst rail sense vss sky130_fd_pr__res_high_po_0p35 l=4.6
xrsb sense vss vss sky130_fd_pr__res_high_po_0p35 l=59.8

* tail about 100 uA from the pair's source voltage, switched by en
xrt tail ts vss sky130_fd_pr__res_high_po_0p35 l=5.5
xnts ts en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole on the gate, loop crossover well under the rail pole near 200 MHz
xcc gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* off: gate to vss and the rail floats down to where the native cuts off
xnoffg gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* The self-biased inverters alone gain too little at 2.65 GHz on the 1.45 V rail at ss, and their
* offsets add up along the chain, so clk_out stops at 0.25 V of tank swing. A resistor-loaded
* lvt pair takes both tank sides first and hands each inverter chain a larger swing.
* 200 fF coupling against the pair gate, about 21 fF a side on the tank at the idle point
xccp inp ip sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn inn in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* gates at about 2/3 of the rail, high-pass well under the band through the gate resistors
xrvt rail vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=9
xrip ip vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4
xrin in vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4
* minimum length for speed; 12 um for gain at ss 125C
xmp on ip cs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn op in cs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* resistor tail, no headroom for a mirror under the pair at 1.71 V
xrcs cs vss vss sky130_fd_pr__res_high_po_1p41 l=0.8
* load resistors, about 1.1k by sheet resistance
xrlp rail op vss sky130_fd_pr__res_high_po_1p41 l=5
xrln rail on vss sky130_fd_pr__res_high_po_1p41 l=5
* pair outputs to the inverters, 200 fF against the 45 fF inverter gate
xcop op gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcon on gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* self-biased input inverters
* one a side so the pair is loaded evenly. The 10k feedback puts the high-pass near
* 140 MHz, which keeps 10 MHz ripple off the gates.
* lvt both ways so the idle point keeps gain at -40C; the kit's lvt PMOS starts at
* L = 0.35 um, and P/N of 4 in width evens out the full-swing edges
xpa ap gp rail rail sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xna ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xra ap gp vss sky130_fd_pr__res_high_po_0p35 l=9.2
xpb bn gn rail rail sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb bn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrb bn gn vss sky130_fd_pr__res_high_po_0p35 l=9.2

* clk_out chain
* single fingers: at L = 0.15 um the kit models a split device (nf) far weaker than its width
* a copy of the input inverter first, for gain at ss, then
* fanout 2 into the 100 fF ADC input and its wire. One P/N ratio throughout so that each
* stage trips at the input inverter's idle point
xp1 a1 ap rail rail sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn1 a1 ap vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 c2 a1 rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2 c2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3 clk_out c2 rail rail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xn3 clk_out c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* div_in driver
* same first two stages as the clk_out chain, so both pair outputs see the same load
xpb1 b1 bn rail rail sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb1 b1 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd div_in b1 rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnd div_in b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates
cwip ip vss 2f
cwin in vss 2f
cwcs cs vss 3f
cwop op vss 5f
cwon on vss 5f
cwvb vb vss 2f
cwgp gp vss 2f
cwgn gn vss 2f
cwap ap vss 3f
cwbn bn vss 3f
cwa1 a1 vss 3f
cwb1 b1 vss 3f
cwc2 c2 vss 5f
cwclk clk_out vss 20f
cwdiv div_in vss 10f
cwrail rail vss 50f
cwgate gate vss 10f
cwma ma vss 3f
cwtail tail vss 3f
cwsense sense vss 3f
.ends out_buffer
