elmcal_bias start-up from a supply ramp, from the zero-current state or from a power-down

.param tramp=1e-6
.param en_step=0
.param en_low=5e-6
.csparam en_step={en_step}
.csparam start={max(tramp, en_step)}
.csparam tstop={max(tramp, en_step)+20e-6}

* SUPPLY
* With tramp = 0 the supply is on at t = 0 and the .ic below holds the core at zero current.
vdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1e-9)} {vdd})
vss vss 0 0

* ENABLE
* With en_step > 0 the bias starts as above with EN high, EN falls en_low before en_step and rises
* at en_step, and settling is timed from that rise. EN follows VDD as a pin level would.
venable enable 0 pwl(0 1 {en_step > 0 ? en_step - en_low : 1} 1 {en_step > 0 ? en_step - en_low + 1n : 1 + 1n} 0
+ {en_step > 0 ? en_step : 2} 0 {en_step > 0 ? en_step + 1n : 2 + 1n} 1)
ben en 0 v=v(vdd)*v(enable)

* DUT AND LOADS
xdut vdd vss ipre idac en elmcal_bias
vpre ipre pre_diode 0
vdac idac dac_diode 0
xpre pre_diode pre_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac dac_diode dac_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pre ipre vss 50f
cw_dac idac vss 50f

* ZERO-CURRENT STATE
.ic v(vdd)={tramp > 0 ? 0 : vdd} v(xdut.ngate)=0 v(xdut.ncas)=0 v(xdut.kick)=0
+ v(xdut.pgate)={tramp > 0 ? 0 : vdd} v(xdut.pcas)={tramp > 0 ? 0 : vdd}

* Trapezoidal integration rings in the source currents after the start-up kick and leaves i(vpre)
* off by tens of percent for many microseconds, so gear is used.
.option method=gear

.control
save i(vpre) i(vdd)
tran 1n $&tstop 0 10n uic

* SETTLING
let iout = i(vpre)
let last = length(iout) - 1
let ifinal = iout[last]
let outside = abs(iout - ifinal) gt 0.02*abs(ifinal)
let tlast = vecmax(time * outside * (time ge start))
let settle = (tlast - start) * (tlast gt start)

* A bias that ends below 0.1 uA never started, and is given the whole window.
let started = ifinal gt 100e-9
let settle_us = 1e6 * (started * settle + (1 - started) * (tstop - start))
let iref_ua = 1e6 * ifinal
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"

* POWER-DOWN CURRENT
* The supply current over the last microsecond before EN rises
if en_step > 0
  let before = start - 1e-6
  meas tran idd_off avg i(vdd) from=$&before to=$&start
  let off_na = -1e9 * idd_off
  echo "off_na = $&off_na"
end
.endc

.end
