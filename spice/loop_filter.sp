* third-order loop filter, caps returned to vss
.subckt loop_filter in vtune vss

* C1 1.5 pF
XC1 in vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* zero, R2 18 k and C2 47 pF
* R2 is the bias block's V-to-I resistor type so that Icp*R2 tracks the resistor corner
XR2 in zero vss sky130_fd_pr__res_high_po_1p41 l=76.95
* 26 cells of 1.81 pF, m for the value and mult for the mismatch area
XC2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.83 m=26 mult=26

* third pole, R3 7.5 k and C3 0.6 pF
* With the wells' 0.5 to 1.1 pF on C3, 15 k put the pole near 7 MHz and the ss trim's widest
* point peaked 2.31 dB at 45 degrees; 7.5 k puts it near 15 MHz (1.63 dB in the model there)
XR3 in vtune vss sky130_fd_pr__res_high_po_1p41 l=31.97
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* wire estimates
Cwin in vss 5f
Cwzero zero vss 20f
Cwvtune vtune vss 10f
.ends loop_filter
