* NMOS cross-coupled LC VCO core with filtered tail
.subckt vco_core outp outn vtune vgate ibias vdd vss

* cross-coupled pair
* L 0.3 because the pair's flicker upconverts through the waveform's asymmetry (the ISF's DC term)
* W 640 for gm 30 mS at ss 125C against 2/Rp with Rp about 190 ohm, 2.9x start-up margin;
* wider buys little, gm/Id is near its weak-inversion end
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
* 2 pF shorts the tail device's noise near twice the carrier, which the pair mixes to the
* carrier's sidebands ("LC VCO phase noise", section 5)
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* varactors, wells on vtune
* sized for the band reach and no more, since Kvco also scales AM-PM and tuning noise
* (Mathematical models of phase noise, section 4.5)
* gates sit at vgate so the C-V step falls inside the tuning window
xvarp gatep vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=30
xvarn gaten vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=30
* coupling caps 5x the varactor Cmax
xcouplep outp gatep sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xcouplen outn gaten sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
* 300k keeps the bias path's loss and noise off the tank
xrgatep gatep vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=95
xrgaten gaten vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=95

* wire estimates
cwirep outp vss 25f
cwiren outn vss 25f
cwiretail tail vss 10f
cwiregatep gatep vss 5f
cwiregaten gaten vss 5f

.ends vco_core
