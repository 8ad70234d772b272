elmcal_scfilt with SLOW following FCLK between 1 MHz and 250 kHz while a step settles
* The pin steps from 1.1 to 1.2 V at 10.37 us. FCLK changes to 250 kHz at 30.3 us and back to
* 1 MHz at 80.3 us, each time at an arbitrary point of both clocks. SLOW follows three FCLK
* periods later each time, as the logic sets it, so the anti-alias sections run for a while at
* the other clock's corner. OUT must keep rising toward the pin without a dip and end on it.
* The filter has its own supply, for the current of its phase generator and switches.

.options reltol=1e-4 chgtol=1e-18 method=gear gmin=1e-15

vvdd vdd 0 {vdd}
vvddfilter vdd_filter 0 {vdd}
vvss vss 0 0

* CLOCK
vfast fast 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
vslowclock slowclock 0 pulse(0 {vdd} 1u 1n 1n 1999n 4u)
bfclk fclk_source 0 v = (time < 30.3u || time > 80.3u) ? v(fast) : v(slowclock)
rfclk fclk_source fclk 50

* RANGE
vslow slow 0 pwl(0 0 42.3u 0 42.301u {vdd} 83.3u {vdd} 83.301u 0)

* PIN
vpin pin 0 pwl(0 1.1 10.37u 1.1 10.371u 1.2)
rpin pin in 10k

xdut vdd_filter vss in out fclk slow elmcal_scfilt

* PREAMP LOAD
vref vref 0 1.2
vcal cal 0 0
vcalb calb 0 {vdd}
xbias vdd vss ipre idac elmcal_bias
xpreamp vdd vss out vref cal calb outp outn ipre elmcal_preamp
cidac idac vss 5f

.ic v(out)=1.1 v(xdut.sample1)=1.1 v(xdut.sample2)=1.1

.control
save out vvddfilter#branch
tran 100n 130u 0 20n
meas tran final find v(out) at=129.9u
meas tran supply_fast avg vvddfilter#branch from=100u to=120u
meas tran supply_slow avg vvddfilter#branch from=50.3u to=70.3u
let final_error_mv = (final - 1.2)*1000
let idd_fast_ua = -supply_fast*1e6
let idd_slow_ua = -supply_slow*1e6
set final_error_mv = "$&final_error_mv"
set idd_fast_ua = "$&idd_fast_ua"
set idd_slow_ua = "$&idd_slow_ua"
* the deepest fall of OUT below its running maximum, on a 100 ns grid
linearize out
let k = 1
let length = length(out)
let dip = 0
let running = out[0]
while k lt length
  if out[k] gt running
    let running = out[k]
  end
  if running - out[k] gt dip
    let dip = running - out[k]
  end
  let k = k + 1
end
let dip_mv = dip*1000
echo "dip_mv = $&dip_mv"
echo "final_error_mv = $final_error_mv"
echo "idd_fast_ua = $idd_fast_ua"
echo "idd_slow_ua = $idd_slow_ua"
.endc
.end
