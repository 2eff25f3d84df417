* VCO tank rail: native follower from vdd
.subckt vco_rail vref vrail vdd vss

* follower
* 400 um native at L 0.5 (the kit's only bin for 10 um fingers), about 0.1 V gate-source at 4 mA
* Four devices because the bins end at 100 um a device.
xna vdd vref vrail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnb vdd vref vrail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnc vdd vref vrail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xnd vdd vref vrail vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* reservoir for the tank's common-mode current at twice the carrier, 20 pF
xcr vrail vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire estimates
cwrail vrail vss 60f
cwref vref vss 20f
.ends vco_rail
