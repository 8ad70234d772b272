elmcal whole IP: calibration, then the pin followed through the filter
* The pin steps between VREF + 30 mV and VREF - 30 mV at 10 us and 24 us. OUT is checked on
* every strobe of three windows that leave the filtered pin 5 mV or more from VREF at the
* filter's slowest corner, anti-alias delay included: 6.5 to 10 us high, 20 to 24 us low and
* 34 to 36 us high. C2 starts at VREF. Strobe k rises at 50 ns + k x 100 ns.

.param vcm=1.2
.param fclk=1e6

.include cells/elmcal.spice

* SIMULATOR SETTINGS
* The co-simulated logic makes ngspice cut trtol from 7 to 1 for the whole circuit. trtol 5, the
* KLU solver, device bypass and a 10 ns step limit take 60% off the CPU time. At tt they moved
* the residual threshold, read in 0.01 mV steps, by 0.02 mV.
.option klu bypass=1

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n {0.5/fclk - 1n} {1/fclk})
rfclk fclk_src fclk 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k

vpin pin_src 0 pwl(0 {vcm + 30m} 10u {vcm + 30m} 10.001u {vcm - 30m} 24u {vcm - 30m}
+ 24.001u {vcm + 30m})
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n vdd 0 0 out done t0 t1 t2 t3 t4 t5 elmcal
cout out 0 20f
.ic v(xdut.filtered)={vcm}

.control
set xtrtol=5
save v(vdd) v(out) v(done)
tran 10n 36u
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran donelevel find v(done) at=6.5u
let wrong = 0
let checked = 0
let k = 65
while k lt 360
  let expected = -1
  if (k ge 65) & (k lt 100)
    let expected = 1
  end
  if (k ge 200) & (k lt 240)
    let expected = 0
  end
  if k ge 340
    let expected = 1
  end
  if expected gt -1
    let ts = 50n + k*100n + 40n
    meas tran level find v(out) at=$&ts
    let checked = checked + 1
    if (donelevel lt half) | ((level gt half) & (expected lt 1)) | ((level lt half) & (expected gt 0))
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
echo "checked = $&checked"
echo "errors = $&wrong"
.endc
.end
