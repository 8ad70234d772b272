elmcal trim DAC alone, mid-scale step against the mean step over the full scale
* IDAC is the bias's output at tt, and both outputs sit at the preamp's output common mode.
* The mid-scale step swaps all 63 units between the outputs, so its error is the largest of
* any code and the reference's own error cancels in the ratio.

.param idac=1u
.param vout={vdd - 0.5}

vdd vdd 0 {vdd}
iidac vdd idac {idac}
voutp outp 0 {vout}
voutn outn 0 {vout}
vcal cal 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac vdd 0 0 0 0 elmcal_trimdac

.control
* each op opens a new plot, so results are kept as variables
op
let high = v(vdd)
let current = -i(voutp)
set high = "$&high"
set code0 = "$&current"

foreach source vt0 vt1 vt2 vt3 vt4
  alter $source dc=$high
end
op
let current = -i(voutp)
set code31 = "$&current"

foreach source vt0 vt1 vt2 vt3 vt4
  alter $source dc=0
end
alter vt5 dc=$high
op
let current = -i(voutp)
set code32 = "$&current"

foreach source vt0 vt1 vt2 vt3 vt4
  alter $source dc=$high
end
op
let current = -i(voutp)
let mean = (current - $code0)/63
let dnl = ($code32 - $code31)/mean - 1
let step = mean*1e9
echo "dnl_steps = $&dnl"
echo "step_na = $&step"
.endc
.end
