* third-order loop filter, caps returned to vdd
.subckt loop_filter in vtune vdd

* C1 1.5 pF
XC1 in vdd sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* zero, R2 18 k and C2 47 pF
* R2 is the bias block's V-to-I resistor type so that Icp*R2 tracks the resistor corner
XR2 in zero vdd sky130_fd_pr__res_high_po_1p41 l=76.95
* 26 cells of 1.81 pF, m for the value and mult for the mismatch area
XC2 zero vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=29.83 m=26 mult=26

* third pole, R3 15 k and C3 0.6 pF
XR3 in vtune vdd sky130_fd_pr__res_high_po_1p41 l=63.93
XC3 vtune vdd sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* wire estimates
Cwin in vdd 5f
Cwzero zero vdd 20f
Cwvtune vtune vdd 10f
.ends loop_filter
