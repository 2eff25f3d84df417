* Lonsac output buffer: tank pair and inverter chains on a native follower rail
.subckt out_buffer inp inn en vref clk_out div_in vdd vss

* enable inverter
* minimum logic inverter on vdd, drives only gates
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rail follower
* No loop: a regulator needs a loop gain of 10 at 10 MHz to help, and at 1.71 V its output
* stage had no headroom under the natives' gate, so it tied the gate to vdd (-149 ps/V at ss
* -40C). The gate now sits on vdd through an RC to vss, so at 10 MHz it is vss-referred and vdd
* reaches the rail only through the natives' own gds, about -18 dB. The rail is about 1.5 V at
* ss -40C, which the chain needs (it stops below about 1.39 V, and at 1.34 V with the first
* amplifier's setpoint on vref).
* switch so the gate draws nothing when off; it carries only the RC's charging current
xpgs gs enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 54k and 10 pF, pole near 300 kHz: 30 dB down at 10 MHz with a time constant of 0.54 us
xrg gs gate vss sky130_fd_pr__res_xhigh_po_0p35 l=9.5
xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* three natives at L = 0.5 um, 10 um fingers; three because the kit's bins end at 100 um.
* At L = 0.9 um five of them dropped the rail to 1.32 V, where the chain stops.
xnfa vdd gate rail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnfb vdd gate rail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnfc vdd gate rail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 2.4 GHz switching charge reservoir, 20 pF
xcr rail vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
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
.ends out_buffer
