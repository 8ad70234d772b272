elmcal pin held at one level from 0 V to VDD against VREF, after calibration
* C2 starts at the pin's level, so the filtered pin is there from the start and calibration
* runs with the gates on VREF as usual. OUT is read on the 20 strobes after DONE (60 to 79) and
* must be high for a pin above VREF and low below, at the rails too.

.param vcm=1.2
.param pinlevel=0

.include cells/elmcal.spice

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
rfclk fclk_src fclk 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k

* the pin's level, clipped to the supply so that pinlevel = vdd means the rail
vpin pin_src 0 {min(pinlevel, vdd)}
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n vdd 0 0 out done t0 t1 t2 t3 t4 t5 elmcal
cout out 0 20f
.ic v(xdut.filtered)={min(pinlevel, vdd)} v(xdut.xfilter.sample1)={min(pinlevel, vdd)}
+ v(xdut.xfilter.sample2)={min(pinlevel, vdd)} v(xdut.xfilter.antialias1)={min(pinlevel, vdd)}
+ v(xdut.xfilter.antialias2)={min(pinlevel, vdd)}

.control
save v(vdd) v(out) v(done)
tran 1n 8u
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran donelevel find v(done) at=6u
let above = 0
let k = 60
while k lt 80
  let ts = 50n + k*100n + 40n
  meas tran level find v(out) at=$&ts
  if level gt half
    let above = above + 1
  end
  let k = k + 1
end
if donelevel lt half
  echo "error: DONE did not rise"
else
  echo "out_high = $&above"
end
.endc
.end
