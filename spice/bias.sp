* Lonsac bias: PNP bandgap with start-up, reference currents, vmid, vgate, vref, vrref, start pulse
.subckt bias en ivco iunit vmid vgate vref vrref pre vdd vss

* enable inverter
* minimum logic inverter, drives only gates
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PTAT core
* Q1 and the 8x Q2 with R1 make VT ln8/R1; a second loop forces VEB1 across R2 and adds
* VEB1/R2, so each output is a bandgap voltage over a high-poly resistor and Icp times the
* filter's R2 holds over the resistor corner. We keep the two loops apart because a single
* current-mode core with R2 across each PNP has a stable state with the PNPs off.
* Kit PNP `mult` scales only mismatch, so the 8x device is eight instances.
* Every mirror device is the same 24/3 two-finger unit, repeated: the kit's threshold
* correction follows total width, so a wide device does not copy a narrow one. 3 um long
* and W/L 8 so that vref's source still works at 0.25 V drain headroom at 1.71 V.
* lvt so the amplifier outputs sit high enough for their pairs; 3.2 uA PTAT a unit

xp1a na pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xp1b na pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xp2a nb pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xp2b nb pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* PNP pair, 1 to 8
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss nc sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 about 10k, same high-poly type as the loop filter
xr1 eb nc vss sky130_fd_pr__res_high_po_1p41 l=41.12
* equal R0 in both branches lifts the amplifier inputs by a PTAT 0.16 V, most at 125C
* where VEB is lowest, so the NMOS pairs keep their tail headroom
xr0a na ea vss sky130_fd_pr__res_high_po_1p41 l=115.7
xr0b nb eb vss sky130_fd_pr__res_high_po_1p41 l=115.7

* amplifier tail bias
* two units into a diode; it is also the start-up's sense
xptba sn pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xptbb sn pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* 6.4 uA, long for output resistance
xntb sn sn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT amplifier
* NMOS input on the lifted nodes. The load is the mirror unit at the unit current, so its
* diode sits at the output's voltage whatever vdd is: no systematic offset, and the offset
* does not follow the supply.
xnt1 tail1 sn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, lvt for headroom at 125C where the lifted node is lowest
xna1 n1 nb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnb1 pgp na tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* load, one mirror unit a side
xpl1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpo1 pgp n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* dominant pole on the mirror gate line
xcp pgp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* CTAT branch
* two units
xp3a nd pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xp3b nd pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* R2 about 60k; R2/R1 sets the temperature slope
xr2 nd vss vss sky130_fd_pr__res_high_po_1p41 l=260.98

* CTAT amplifier, forces nd to na
xnt2 tail2 sn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 n2 nd tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnb2 pgc na tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpl2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpo2 pgc n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xcc pgc vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up
* det falls once the tail bias conducts and releases the kick
* 4x the tail diode against the few-uA pull-up
xndet det sn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak pull-up, a few uA
xpw det enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* kick limited to tens of uA by its length
xnk pgp det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same kick on the CTAT gate, which else slews 0.65 V on its amplifier's few uA (0.8 us)
xnkc pgc det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
* mirror gates to vdd and start-up held off while en is low
xpoffp pgp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoffc pgc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndis det enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* current outputs
* each output sums a PTAT and a CTAT copy at the same ratio
* about 100 uA into the VCO tail diode at tt, 11 CTAT and 12 PTAT units
* The PTAT share lifts the tail at 125 C, where the coil loses most, so the pair keeps its
* start-up margin at ss. An all-CTAT tail gave 2.43 there on the schematic against 2.5.
xpvcoc0 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc1 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc2 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc3 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc4 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc5 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc6 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc7 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc8 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc9 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcoc10 ivco pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop0 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop1 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop2 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop3 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop4 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop5 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop6 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop7 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop8 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop9 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop10 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpvcop11 ivco pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* one unit pair, 10 uA into the pump diode
xpunitp iunit pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpunitc iunit pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* vgate = vmid plus the varactor's step voltage
* An lvt PMOS follower tracks the varactor, whose step the kit moves with the lvt PMOS
* threshold (0.11 V from tt to ss or ff). Its gate sits a CTAT drop under vmid and a PTAT
* drop in Rg lifts its source, which together cancel the follower's own -1.5 mV/K.
xpgc1 ng pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpgc2 ng pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* sink mirror, long for output resistance
xngd ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngs nfg ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp vmid nfg vss sky130_fd_pr__res_high_po_1p41 l=148
* follower and its PTAT feed through Rg
xpfp1 vgate pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpfp2 vgate pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpfc1 vgate pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xrg vgate nrs vss sky130_fd_pr__res_high_po_1p41 l=212
xprep vss nfg nrs nrs sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 20 pF to vss, so vgate is vss-referred at 10 MHz like the wells
xcg vgate vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* vref about 1.35 V
* 10 uA copy into Rv, then an RC at 300 kHz
xprp vr pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xprc vr pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xrv vr vss vss sky130_fd_pr__res_high_po_1p41 l=603.87
xrf vr vref vss sky130_fd_pr__res_xhigh_po_0p69 l=79
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vrref, the VCO rail's reference, a PTAT drop under vdd
* The drop rises as the native follower's gate-source voltage falls with temperature, so the
* rail sits about 0.25 V under vdd at ss from -40 to 125 C. Above the 8 kHz RC, vrref is
* vss-referred and vdd reaches the tank only through the follower's own rejection.
xprr nrr pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xprr2 nrr pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnrd nrr nrr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrs nrt nrr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrs2 nrt nrr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrt vdd nrt vss sky130_fd_pr__res_high_po_1p41 l=50
xrrf nrt vrref vss sky130_fd_pr__res_xhigh_po_0p69 l=79
xcrf vrref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* vmid = vdd/2
* 2.5 kohm source so that hold's 50 uA while C2 recharges moves vmid little;
* 40 pF to vss holds it through the recharge and against 10 MHz on vdd
xpm vm enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xrm1 vm vmid vss sky130_fd_pr__res_high_po_1p41 l=14.3
xrm2 vmid vss vss sky130_fd_pr__res_high_po_1p41 l=15.9
xcm1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcm2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* start pulse
* pre is high from enable until pt crosses the NOR's threshold: one PTAT unit into 5.8 pF,
* about 1.4 us after the core's currents start. It bypasses the slow RCs of vrref and the
* VCO's tail filter, and drives vgate from a 6x copy of its follower.
* one unit, 3.2 uA PTAT
xpt pt pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* 5.8 pF, 0.8 V in about 1.4 us
xcpt pt vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* reset while disabled
xptr pt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pre = not (pt or enb), minimum NOR
xpn1 pn1 pt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 pre enb pn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn1 pre pt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnn2 pre enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* preb for the PMOS switches
xpi preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vrref bypass
* shorts the 230k of the rail reference's RC during pre, so vrref follows nrt in 0.25 us
xsrr nrt preb vrref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgate copy
* The follower at 4x: 8 PTAT and 4 CTAT units, Rg/4 and the follower device 4x wide. The
* VCO core puts a 4x ladder beside its own during pre, so vgate with the copy is the same
* circuit at 5x current and settles where vgate settles, with 5x the current for its 20 pF,
* the ladder taps and the varactor gates. Switched on from vdd and onto vgate during pre.
* wide for 1 mV across it at 38 uA, so the copy's current is within 2% of 4x
xvss vsc preb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvcp0 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp1 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp2 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp3 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp4 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp5 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp6 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcp7 vgc pgp vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcc0 vgc pgc vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcc1 vgc pgc vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcc2 vgc pgc vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcc3 vgc pgc vsc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* Rg/4
xrgc vgc nrsc vss sky130_fd_pr__res_high_po_1p41 l=53
* follower, four times xprep
xprepc vss nfg nrsc nrsc sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=34.32 ps=38.61
* copy held at vss while off, so its source rail and output are no floating nodes (one ff -40 C
* tank point lost Newton in the varactor model with them floating)
xvsd vsc preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvgd vgc preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* onto vgate, a transmission gate
xtgn vgc pre vgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp vgc preb vgate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cwpgp pgp vss 20f
cwpgc pgc vss 20f
cwivco ivco vss 60f
cwiunit iunit vss 40f
cwvgate vgate vss 40f
cwvref vref vss 40f
cwvmid vmid vss 40f
cwvrref vrref vss 40f
cwpre pre vss 20f
.ends bias
