elmcal_bias start-up from a supply ramp or from the zero-current state

.param tramp=1e-6
.csparam tramp={tramp}
.csparam tstop={tramp+20e-6}

* SUPPLY
* With tramp = 0 the supply is on at t = 0 and the .ic below holds the core at zero current.
vdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1e-9)} {vdd})
vss vss 0 0

* DUT AND LOADS
xdut vdd vss ipre idac elmcal_bias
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
save i(vpre)
tran 1n $&tstop 0 10n uic

* SETTLING
let iout = i(vpre)
let last = length(iout) - 1
let ifinal = iout[last]
let outside = abs(iout - ifinal) gt 0.02*abs(ifinal)
let tlast = vecmax(time * outside * (time ge tramp))
let settle = (tlast - tramp) * (tlast gt tramp)

* A bias that ends below 0.1 uA never started, and is given the whole window.
let started = ifinal gt 100e-9
let settle_us = 1e6 * (started * settle + (1 - started) * (tstop - tramp))
let iref_ua = 1e6 * ifinal
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
.endc

.end
