Lonsac VCO phase noise: device noise at frozen points of the cycle
* benches/vco_noise.py sets the .param line and the two compose lines

.csparam vddc={vdd}
.param vtune_dc=0.9 band=8 carrier=2.4g
.csparam carrier_c={carrier}

* supply, bias block, vtune and band bits as in the kick runs
vsupply vdd 0 dc {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en ibias iunit vmid vgate vref vrref pre vdd 0 bias
xunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtset vtune 0 dc {vtune_dc} ac 1
vb0 b0 0 dc {vdd*(band - 2*floor(band/2))}
vb1 b1 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 b2 0 dc {vdd*(floor(band/4) - 2*floor(band/8))}
vb3 b3 0 dc {vdd*floor(band/8)}

* core, bank and buffer on tank nodes held at one point of the cycle
* A held point is a DC operating point, so a slow source that moves a capacitance (the varactors'
* bias, the tail node's charge) reaches the tank only through the currents it changes there.
* The slow terms through the tail current are therefore rough; transient pushing checks them.
vholdp outp 0 dc 1
vholdn outn 0 dc 1
xcore outp outn vtune vgate ibias pre vdd 0 vco_core
xbank outp outn b0 b1 b2 b3 vdd 0 vco_bank
xbuf outp outn en vref clk_out div_in vdd 0 out_buffer

* loads as in the kick runs
cadc clk_out 0 100f
cwireclk clk_out 0 30f
xloadc div_in loadina sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xloadr loadina loadinb 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
xloadrn loadinb loadina 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadrp loadinb loadina vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb1n loadckb loadinb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb1p loadckb loadinb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb2n loadck loadckb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadb2p loadck loadckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cloadgates loadck 0 40f
cloadwire loadck 0 6f
cloadina loadina 0 2f

* coil and rail apart
* The coil's DC path would short the held nodes, so it hangs off its own pair of nodes, which
* sink the tank's mean current and are held for noise through 1 F. Being linear, its noise and
* the rail's reach the tank the same way at every point of the cycle. The wire loads that
* spice/vco.sp puts on the tank nodes carry no noise and change nothing on held nodes.
xrail vrref vrail vdd 0 vco_rail
xcoil coilp coiln vrail 0 coil
isinkp coilp 0 dc 1m
isinkn coiln 0 dc 1m
vcoilp coilp coilpac 0
vcoiln coiln coilnac 0
choldp coilpac 0 1
choldn coilnac 0 1

* noise current into outp, into outn and into both, through noiseless sources
bsensep sensep 0 v = i(vholdp) + i(vcoilp)
bsensen sensen 0 v = i(vholdn) + i(vcoiln)
bsenseb senseb 0 v = i(vholdp) + i(vcoilp) + i(vholdn) + i(vcoiln)

.nodeset v(vgate)={vdd/2+0.55} v(xbias.pgp)={vdd-0.666} v(xbias.pgc)={vdd-0.767}

.control
set num_threads=1
option noopiter gminsteps=0 gmin=1e-10
* tank voltages at the cycle's points, set by benches/vco_noise.py
compose hold_p values 1 1
compose hold_n values 1 1
let count = length(hold_p)
let top = 2 * carrier_c

* the coil's mean current, the mean of what the held nodes feed the core over the points
let drawn = 0
let index = 0
while index < count
  let vp = hold_p[index]
  let vn = hold_n[index]
  alter vholdp dc = $&vp
  alter vholdn dc = $&vn
  op
  setplot const
  let drawn = drawn - op1.vholdp#branch - op1.vholdn#branch
  destroy all
  let index = index + 1
end
let tank_current = drawn / count
let sink = tank_current / 2
alter isinkp dc = $&sink
alter isinkn dc = $&sink
echo "points_tank_current = $&tank_current"

let index = 0
while index < count
  setplot const
  let vp = hold_p[index]
  let vn = hold_n[index]
  alter vholdp dc = $&vp
  alter vholdn dc = $&vn
  set point = "$&index"
  foreach sense sensep sensen senseb
    * slow sources at the offsets, white ones at the carrier
    noise v($sense) vtset dec 4 1k 100meg 1
    setplot noise1
    write point{$point}_{$sense}_offsets.raw
    destroy all
    noise v($sense) vtset lin 2 $&carrier_c $&top 1
    setplot noise1
    write point{$point}_{$sense}_carrier.raw
    destroy all
  end
  let index = index + 1
end
.endc
.end
