Lonsac VCO bank bench: differential quality factor at 2.4 GHz over the sixteen codes

.csparam vddc={vdd}

vsupply vdd 0 dc {vdd}

* band bits as logic levels
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0

* outp and outn in antiphase at the tank's common-mode level
* The MIM plates block DC, so the level only defines the nodes, near the coil's rail.
vp outp 0 dc {vdd-0.25} ac 0.5
vn outn 0 dc {vdd-0.25} ac 0.5 180

xbank outp outn b0 b1 b2 b3 vdd 0 vco_bank

.control
set num_threads=1
let q = vector(16)*0
let cap = vector(16)*0
let code = 0
while code < 16
  setplot const
  let v0 = vddc*(code % 2)
  let v1 = vddc*(floor(code/2) % 2)
  let v2 = vddc*(floor(code/4) % 2)
  let v3 = vddc*(floor(code/8) % 2)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  ac lin 1 2.4g 2.4g
  * a failed analysis leaves no new plot, so the next line finds no vp#branch and voids the run
  * vp drives outp with +0.5 V and vn outn with -0.5 V, so the current into outp is the differential admittance
  let y = -vp#branch
  let qc = imag(y)/real(y)
  let const.q[const.code] = qc
  let const.cap[const.code] = imag(y)/(2*pi*real(frequency))
  echo "q_code$&code = $&qc"
  destroy
  let code = code + 1
end

* bank capacitance between the middle codes, which sizes the fixed capacitor of the core bench
let c_mid_ff = 1e15*(cap[7] + cap[8])/2
print c_mid_ff
let q_min = vecmin(q)
print q_min
.endc
.end
