elmcal supply current after calibration, 10 MHz strobe and 1 MHz filter clock
* The pin sits at VREF + 10 mV. The average runs over 2 us after DONE, two whole filter clocks
* and 20 strobes, over which the current repeats. The logic is the synthesised netlist of kit
* cells, so its own current is in the figure.

.param vcm=1.2
.param fclk=1e6

.include cells/elmcal_gates.spice

* The trapezoidal rule rings on the kit cells' internal nodes at a 1 ns step and flipped a
* counter register in a run of the logic alone, so Gear integration is used. KLU solves the
* larger matrix of the kit cells about a quarter faster than the default sparse solver. Device
* bypass and a 10 ns step limit take another 40% off, and moved the current at tt by 2 nA.
.option method=gear klu bypass=1

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n {0.5/fclk - 1n} {1/fclk})
rfclk fclk_src fclk 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k

vpin pin_src 0 {vcm + 10m}
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n vdd 0 0 out done t0 t1 t2 t3 t4 t5 elmcal_gates
cout out 0 20f
.ic v(xdut.filtered)={vcm + 10m}

.control
save v(vdd) v(done) i(vdd)
tran 10n 8.5u
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran tdone when v(done)=$&half rise=1
meas tran current avg i(vdd) from=6.5u to=8.5u
let idd = -current*1e6
if tdone lt 6.5u
  echo "idd_ua = $&idd"
else
  echo "error: DONE came after the averaging window opened"
end
.endc
.end
