elmcal with STROBE stopped for {pause} in the middle of calibration
* STROBE stops low at 3 us, during bit 4's votes, and resumes at 3 us + pause. The pin and C2
* sit at VREF + 30 mV from the start. Calibration must go on where it stopped, and OUT must be
* high on the 20 strobes after DONE.

.param vcm=1.2
.param pause=10u
.csparam pause={pause}

.include cells/elmcal.spice

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

* STROBE WITH A PAUSE
vpulse strobe_run 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
bstrobe strobe_src 0 v = (time < 3u || time > {3u + pause}) ? v(strobe_run) : 0
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
rfclk fclk_src fclk 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k

vpin pin_src 0 {vcm + 30m}
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n vdd 0 0 out done t0 t1 t2 t3 t4 t5 elmcal
cout out 0 20f
.ic v(xdut.filtered)={vcm + 30m} v(xdut.xfilter.sample1)={vcm + 30m} v(xdut.xfilter.sample2)={vcm + 30m}

.control
save v(vdd) v(out) v(done) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
let stop = 8.2u + $&pause
tran 1n $&stop
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran trelease when v(rst_n)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
let strobes = ceil((tdone - trelease - $&pause)/100n)
echo "strobes = $&strobes"

let ts = stop - 10n
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level find v($bit) at=$&ts
  if level gt half
    let code = code + weight
  end
  let weight = 2*weight
end
echo "code = $&code"

let high = 0
let first = ceil((tdone - 50n)/100n) + 1
let k = first
while k lt first + 20
  let ts = 50n + k*100n + 40n
  meas tran level find v(out) at=$&ts
  if level gt half
    let high = high + 1
  end
  let k = k + 1
end
echo "out_high = $&high"
.endc
.end
