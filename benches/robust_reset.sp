elmcal reset pulse during calibration, logic in kit cells
* RST_N is released at 0.32 us and falls again at 2.72 us for 300 ns, in the trial of bit 3
* (the logic's edges 21 to 28 after the release). The pin sits at VREF, so the preamp input is
* at VREF during the search as in the cal bench.

.param vcm=1.2

.include cells/elmcal_gates.spice

* The trapezoidal rule rings on the kit cells' internal nodes at a 1 ns step and flipped a
* counter register in a run of the logic alone, so Gear integration is used.
.option method=gear

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

* CLOCKS AND RESET
vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
rfclk fclk_src fclk 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd} 2.72u {vdd} 2.721u 0 3.02u 0 3.021u {vdd})
rrst rst_src rst_n 1k

* PIN
vpin pin_src 0 {vcm}
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n vdd 0 0 out done t0 t1 t2 t3 t4 t5 elmcal_gates
cout out 0 20f
.ic v(xdut.filtered)={vcm}

.control
save v(vdd) v(done) v(rst_n) v(xdut.cal) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 1n 9u

meas tran supply find v(vdd) at=8.99u
let half = supply/2

* outputs before the pulse, early and late in it, and at the end
compose times values 2.71u 2.77u 3.01u 8.99u
let codes = vector(4)
let cals = vector(4)
let dones = vector(4)
let n = 0
while n lt 4
  let ts = times[n]
  let code = 0
  let weight = 1
  foreach bit t0 t1 t2 t3 t4 t5
    meas tran level find v($bit) at=$&ts
    if level gt half
      let code = code + weight
    end
    let weight = 2*weight
  end
  let codes[n] = code
  meas tran level find v(xdut.cal) at=$&ts
  let cals[n] = level gt half
  meas tran level find v(done) at=$&ts
  let dones[n] = level gt half
  let n = n + 1
end

* bit 3 on trial, lower bits clear, when the pulse starts
let before = codes[0]
let trial = floor(before/8) - 2*floor(before/16)
let lower = before - 8*floor(before/8)
if (trial ne 1) | (lower ne 0) | (cals[0] ne 1)
  echo "error: the pulse did not fall in the trial of bit 3 (code $&before)"
end

* reset state through the pulse
let reset_code = codes[2]
echo "reset_code = $&reset_code"
if (codes[1] ne 32) | (codes[2] ne 32) | (cals[1] ne 0) | (cals[2] ne 0) | (dones[1] ne 0) | (dones[2] ne 0)
  echo "error: TRIM, CAL or DONE left the reset state during the pulse"
end

* restart after the last release
meas tran trelease when v(rst_n)=$&half rise=2
let ts = trelease + 500n
meas tran level find v(xdut.cal) at=$&ts
if level lt half
  echo "error: CAL did not rise after the release"
end

meas tran tdone when v(done)=$&half rise=1
if tdone lt trelease
  echo "error: DONE rose before the last release"
end
let strobes = ceil((tdone - trelease)/100n)
echo "strobes = $&strobes"

let code = codes[3]
echo "code = $&code"
if (cals[3] ne 0) | (dones[3] ne 1)
  echo "error: CAL high or DONE low at the end"
end
.endc
.end
