elmcal whole IP with FCLK switched between 1 MHz and 250 kHz while the filter settles
* The pin steps from 1.1 to 1.2 V at 10.37 us. FCLK changes to 250 kHz at 30.3 us and back to
* 1 MHz at 80.3 us, each time at an arbitrary point of both clocks, so one phase is cut short or
* stretched. The logic counts the strobes between FCLK edges and switches the filter's range a
* few FCLK periods after each change. The filtered pin must keep rising toward the pin without a
* dip and end on it.

.param vcm=1.2

.include cells/elmcal.spice
.option klu bypass=1

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

* STROBE AND RESET
vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k

* CLOCK
vfast fast 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
vslowclock slowclock 0 pulse(0 {vdd} 1u 1n 1n 1999n 4u)
bfclk fclk_src 0 v = (time < 30.3u || time > 80.3u) ? v(fast) : v(slowclock)
rfclk fclk_src fclk 100

* PIN
vpin pin_src 0 pwl(0 1.1 10.37u 1.1 10.371u 1.2)
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n vdd 0 0 out done t0 t1 t2 t3 t4 t5 elmcal
cout out 0 20f

.ic v(xdut.filtered)=1.1 v(xdut.xfilter.sample1)=1.1 v(xdut.xfilter.sample2)=1.1
+ v(xdut.xfilter.antialias1)=1.1 v(xdut.xfilter.antialias2)=1.1

.control
set xtrtol=5
save xdut.filtered xdut.slow
tran 10n 130u
meas tran slow_rise when v(xdut.slow)=0.9 rise=1 td=30.3u
meas tran slow_fall when v(xdut.slow)=0.9 fall=1 td=80.3u
let slow_rise_us = (slow_rise - 30.3u)*1e6
let slow_fall_us = (slow_fall - 80.3u)*1e6
meas tran final find v(xdut.filtered) at=129.9u
let final_error_mv = (final - 1.2)*1000
set final_error_mv = "$&final_error_mv"

* the deepest fall of the filtered pin's mean over 4 us, a whole period of both clocks, below
* the highest such mean so far, from the step on
let start = 10.4u
let dip = 0
let running = 0
while start lt 126u
  let stop = start + 4u
  meas tran level avg v(xdut.filtered) from=$&start to=$&stop
  if level gt running
    let running = level
  end
  if running - level gt dip
    let dip = running - level
  end
  let start = stop
end
let dip_mv = dip*1000
echo "slow_rise_us = $&slow_rise_us"
echo "slow_fall_us = $&slow_fall_us"
echo "dip_mv = $&dip_mv"
echo "final_error_mv = $final_error_mv"
.endc
.end
