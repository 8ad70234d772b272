elmcal preamp differential gain
* IPRE comes from the bias as in the core. The inputs sit at {vcm} behind 10 kohm each, and the
* outputs carry 30 fF each in place of the trim DAC and the latch input.

.param vcm=1.2

vdd vdd 0 {vdd}
vinp drivep 0 dc {vcm} ac 0.5
vinn driven 0 dc {vcm} ac -0.5
rinp drivep inp 10k
rinn driven inn 10k

vcal cal 0 0
vcalb calb 0 {vdd}

.include cells/elmcal_bias.spice
xbias vdd 0 ipre idac vdd elmcal_bias
xpreamp vdd 0 inp inn cal calb outp outn ipre vdd elmcal_preamp
coutp outp 0 30f
coutn outn 0 30f
rdac idac 0 1k

.control
ac dec 20 1k 1g
let response = abs(v(outp) - v(outn))
let low = response[0]
let corner = low/sqrt(2)
meas ac f3db when response=corner fall=1
let tau = 1e9/(2*pi*f3db)
echo "gain = $&low"
echo "tau_ns = $&tau"
.endc
.end
