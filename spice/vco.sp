* VCO: coil, core, bank and output buffer
.subckt vco vtune vgate ibias b0 b1 b2 b3 en vref clk_out div_in vdd vss
xcoil outp outn vdd vss coil
xcore outp outn vtune vgate ibias vdd vss vco_core
xbank outp outn b0 b1 b2 b3 vdd vss vco_bank
xbuf outp outn en vref clk_out div_in vdd vss out_buffer
.ends vco
