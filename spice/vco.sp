* VCO: coil on its own rail, core, bank and output buffer
.subckt vco vtune vgate ibias vrref b0 b1 b2 b3 en vref clk_out div_in pre vdd vss
xrail vrref vrail vdd vss vco_rail
xcoil outp outn vrail vss coil
xcore outp outn vtune vgate ibias pre vdd vss vco_core
xbank outp outn b0 b1 b2 b3 vdd vss vco_bank
xbuf outp outn en vref clk_out div_in vdd vss out_buffer

* tank wire estimates
* The core's 25 fF and the bank's 30 fF a side, which LVS refuses inside the drawn cells. They
* stay here while the loop's benches simulate those cells' schematics.
cwirep outp vss 55f
cwiren outn vss 55f
.ends vco
