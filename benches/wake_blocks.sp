elmcal wake-up of the bias, preamp, trim DAC and latch input after a power-down
* Both inputs sit at {vcm} with the code and CAL held, so the preamp's differential output is the
* DAC's correction times the gain. EN falls at {ton}, stays low for {toff} and rises again. The
* DAC's own EN rises {dac_delay} later, once the bias has settled, as a strobe count would release
* it. Each block has its own supply source, so that its current with EN low can be read apart.

.param vcm=1.2
.param code=63
.param ton=2e-6
.param toff=5e-6
.param twake=4e-6
.param dac_delay=0.9e-6
.csparam vcm={vcm}
.csparam vdd={vdd}
.csparam ton={ton}
.csparam trise={ton+toff}
.csparam dac_delay={dac_delay}
.csparam tstop={ton+toff+twake}

* SUPPLIES
vbias vdd_bias 0 {vdd}
vpre vdd_pre 0 {vdd}
vdac vdd_dac 0 {vdd}
vlatch vdd_latch 0 {vdd}
ven en 0 pwl(0 {vdd} {ton} {vdd} {ton+1n} 0 {ton+toff} 0 {ton+toff+1n} {vdd})
vendac en_dac 0 pwl(0 {vdd} {ton} {vdd} {ton+1n} 0 {ton+toff+dac_delay} 0 {ton+toff+dac_delay+1n} {vdd})

* INPUTS AND CODE
vinp inp 0 {vcm}
vref vref 0 {vcm}
vcal cal 0 0
vcalb calb 0 {vdd}
vt0 t0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vstrobe strobe 0 0

* BLOCKS
* The DAC's output currents pass through zero-volt sources, which read its correction.
xbias vdd_bias 0 ipre idac en elmcal_bias
xpreamp vdd_pre 0 inp vref cal calb outp outn ipre en elmcal_preamp
xtrimdac vdd_dac 0 t0 t1 t2 t3 t4 t5 cal dacp dacn idac en_dac 0 0 0 0 elmcal_trimdac
vsensep outp dacp 0
vsensen outn dacn 0
xlatch vdd_latch 0 outp outn strobe out outb strobeb ipre en elmcal_latch
cout out 0 20f

.option klu bypass=1
.option method=gear

.control
set xtrtol=5

* GAIN
* From two operating points 1 mV either side of the held input, to refer the output to the input
let level = vcm + 1e-3
alter vinp dc=$&level
op
let upper = v(outp) - v(outn)
set upper = "$&upper"
let level = vcm - 1e-3
alter vinp dc=$&level
op
let lower = v(outp) - v(outn)
let gain = ($upper - lower)/2e-3
set gain = "$&gain"
let level = vcm
alter vinp dc=$&level

save v(xtrimdac.unitgate) v(xpreamp.loadtop) v(outp) v(outn) i(vsensep) i(vsensen) i(vbias) i(vpre) i(vdac) i(vlatch)
tran 2n $&tstop 0 10n
let gain = $gain
echo "gain = $&gain"

* SETTLED LEVELS
* Taken just before EN falls, which is the state the calibration left
let before = ton - 10e-9
let correction = i(vsensep) - i(vsensen)
let output = v(outp) - v(outn)
meas tran correction_held find correction at=$&before
meas tran output_held find output at=$&before
meas tran idac_held find v(xtrimdac.unitgate) at=$&before
meas tran supply_drop find v(xpreamp.loadtop) at=$&before
let supply_drop_mv = 1e3*(vdd - supply_drop)
echo "supply_drop_mv = $&supply_drop_mv"

* POWER-DOWN
* Currents over the last microsecond with EN low, and the gate line's largest droop and its
* drift over the second half of the hold
let quiet = trise - 1e-6
let drift_from = ton + (trise - ton)/2
let drift_to = trise - 0.01e-6
meas tran bias_off avg i(vbias) from=$&quiet to=$&trise
meas tran preamp_off avg i(vpre) from=$&quiet to=$&trise
meas tran dac_off avg i(vdac) from=$&quiet to=$&trise
meas tran latch_off avg i(vlatch) from=$&quiet to=$&trise
meas tran idac_low min v(xtrimdac.unitgate) from=$&ton to=$&trise
meas tran idac_drift_from find v(xtrimdac.unitgate) at=$&drift_from
meas tran idac_drift_to find v(xtrimdac.unitgate) at=$&drift_to
let bias_off_na = -1e9*bias_off
let preamp_off_na = -1e9*preamp_off
let dac_off_na = -1e9*dac_off
let latch_off_na = -1e9*latch_off
let total_off_na = bias_off_na + preamp_off_na + dac_off_na + latch_off_na
let hold_droop_mv = 1e3*(idac_held - idac_low)
let drift_mv_per_ms = (idac_drift_to - idac_drift_from)/(drift_to - drift_from)
echo "bias_off_na = $&bias_off_na"
echo "preamp_off_na = $&preamp_off_na"
echo "dac_off_na = $&dac_off_na"
echo "latch_off_na = $&latch_off_na"
echo "total_off_na = $&total_off_na"
echo "hold_droop_mv = $&hold_droop_mv"
echo "drift_mv_per_ms = $&drift_mv_per_ms"

* WAKE
* The last time after EN's rise that the correction is more than 10% from its held level, or the
* output more than 1 mV input-referred from its held level
meas tran wake_low min v(xtrimdac.unitgate) from=$&trise to=$&tstop
let wake_dip_mv = 1e3*(idac_held - wake_low)
echo "wake_dip_mv = $&wake_dip_mv"
let after = time ge trise
let dac_outside = abs(correction - correction_held) gt 0.1*abs(correction_held)
let output_outside = abs(output - output_held) gt 1e-3*abs(gain)
let dac_last = vecmax(time * dac_outside * after)
let output_last = vecmax(time * output_outside * after)
let wake_dac_us = 1e6*(dac_last - trise)*(dac_last gt trise)
let wake_output_us = 1e6*(output_last - trise)*(output_last gt trise)
let wake_us = wake_dac_us
if wake_output_us gt wake_dac_us
  let wake_us = wake_output_us
end
echo "wake_dac_us = $&wake_dac_us"
echo "wake_output_us = $&wake_output_us"
echo "wake_us = $&wake_us"

* The largest output step, input-referred, once the DAC's gate line is joined to the reference again
let release = trise + dac_delay
let output_error = abs(output - output_held)
meas tran release_error max output_error from=$&release to=$&tstop
let release_mv = 1e3*release_error/abs(gain)
echo "release_mv = $&release_mv"

* The levels at the end of the run against the held ones
let last = length(time) - 1
let correction_end_pct = 100*(correction[last]/correction_held - 1)
let output_end_mv = 1e3*(output[last] - output_held)/gain
let correction_ua = 1e6*correction_held
echo "correction_ua = $&correction_ua"
echo "correction_end_pct = $&correction_end_pct"
echo "output_end_mv = $&output_end_mv"
.endc
.end
