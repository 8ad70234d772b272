elmcal calibration: pre-trim offset, strobe count, code and residual offset
* Strobe k rises at {start} + 50 ns + k x 100 ns and its input changes at the falling edge
* before it. Reset holds code 100000 for the pre-trim ramp (strobes 0 to 24), release comes at
* strobe 25, and the residual staircase (strobes 90 to 120) starts after the latest DONE that
* the strobe row allows (64 strobes from the release). Then the hysteresis is set to 40 mV and
* its two thresholds are read in steps of 0.8 mV, a fiftieth of the width: from 14 to 26 mV
* below VREF after a high decision (strobes 124 to 139), and from 14 to 26 mV above it after a
* low one (strobes 142 to 157). With tramp above zero the supply ramps up from zero in tramp,
* and start (a whole number of strobe periods) leaves the bias that long to settle before
* strobe 0.

.param vcm=1.2
.param tramp=0
.param start=0
.csparam start={start}
.csparam tstop={start + 15.8u}

.include cells/elmcal.spice

* SIMULATOR SETTINGS
* The co-simulated logic makes ngspice cut trtol from 7 to 1 for the whole circuit. trtol 5, the
* KLU solver, device bypass and a 10 ns step limit take 60% off the CPU time. At tt they moved
* the residual threshold, read in 0.01 mV steps, by 0.02 mV.
.option klu bypass=1

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd})
vref vref_src 0 {vcm}
rref vref_src vref 1k

* STROBE AND RESET
vstrobe strobe_src 0 pulse(0 {vdd} {start + 50n} 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vrst rst_src 0 pwl(0 0 {start + 2.52u} 0 {start + 2.521u} {vdd})
rrst rst_src rst_n 1k

* PREAMP INPUT
* Pre-trim ramp from -12 mV in 1 mV steps, then zero, then the residual staircase from -3 mV
* in 0.2 mV steps, one step a strobe. The ramp reaches about twice the widest pre-trim offset
* on CI's seeds (6.5 mV), and a part beyond it fails the run.
bin in_src 0 v = {vcm} + (time - {start} < 2.5u ? (-12m + 1m*max(floor((time - {start})/100n), 0)) : 0)
+ + (time - {start} > 9u && time - {start} < 12.1u ? (-3m + 0.2m*(floor((time - {start})/100n) - 90)) : 0)
+ + (time - {start} > 12.1u ? hysteresis(floor((time - {start})/100n)) : 0)
.func hysteresis(k) = k < 124 ? 30m : (k < 140 ? -14m - 0.8m*(k - 124) : (k < 142 ? -30m : 14m + 0.8m*(k - 142)))
rin in_src inp 10k

* FILTER AT THE PREAMP INPUT
* INP is the filter's output with C2 and its switches, clocked at 1 MHz, as in the IP, so the
* latch's kick meets the same input network here as in use. The 10 kohm above sets the level
* within 50 ns, and the pin follows the same stimulus so that the filter moves no charge.
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
rfclk fclk_src fclk 100
rpin in_src pin 10k
xfilter vdd 0 pin inp fclk slow vdd elmcal_scfilt

xcore vdd 0 inp vref strobe cal calb t0 t1 t2 t3 t4 t5 out strobeb vdd dacen ha hb hc elmcal_core
* HYSTERESIS SETTING
* 40 mV from strobe 121, after the residual staircase.
vhyst hyst 0 pwl(0 0 {start + 12.05u} 0 {start + 12.051u} {vdd})

xlogic vdd 0 strobeb rst_n out fclk vdd hyst hyst t0 t1 t2 t3 t4 t5 cal calb done slow ha hb hc dacen elmcal_logic
cout out 0 20f

.control
set xtrtol=5
save v(vdd) v(out) v(done) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(inp) v(vref)
tran 10n $&tstop

let settled = tstop - 10n
meas tran supply find v(vdd) at=$&settled
let half = supply/2
let stair_start = 90

* pre-trim offset: first strobe of the ramp with OUT high
let first = -1
let k = 0
while k lt 25
  let ts = start + 50n + k*100n + 40n
  meas tran level find v(out) at=$&ts
  if (level gt half) & (first lt 0)
    let first = k
  end
  let k = k + 1
end
if first gt 0
  let pretrim = -12 + (first - 0.5)
  echo "pretrim_mv = $&pretrim"
else
  echo "error: OUT did not change on the pre-trim ramp"
end

* strobes from reset release to DONE
meas tran trelease when v(rst_n)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
let strobes = ceil((tdone - trelease)/100n)
echo "strobes = $&strobes"

* code after DONE
let ts = start + 8.95u
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level find v($bit) at=$&ts
  if level gt half
    let code = code + weight
  end
  let weight = 2*weight
end
echo "code = $&code"

* residual: the staircase step where OUT first goes high
let first = -1
let k = 0
while k lt 31
  let ts = start + 50n + (stair_start + k)*100n + 40n
  meas tran level find v(out) at=$&ts
  if (level gt half) & (first lt 0)
    let first = k
  end
  let k = k + 1
end
if first gt 0
  let threshold = -3 + 0.2*(first - 0.5)
  let residual = abs(threshold)
  echo "threshold_mv = $&threshold"
  echo "residual_mv = $&residual"
else
  echo "error: OUT did not change on the residual staircase"
end

* hysteresis: the step where OUT first goes low going down, then high going up
let falling = -1
let rising = -1
let k = 0
while k lt 16
  let ts = start + 50n + (124 + k)*100n + 40n
  meas tran level find v(out) at=$&ts
  if (level lt half) & (falling lt 0)
    let falling = k
  end
  let ts = start + 50n + (142 + k)*100n + 40n
  meas tran level find v(out) at=$&ts
  if (level gt half) & (rising lt 0)
    let rising = k
  end
  let k = k + 1
end
if (falling gt 0) & (rising gt 0)
  let lower = -14 - 0.8*(falling - 0.5)
  let upper = 14 + 0.8*(rising - 0.5)
  let hyst_width = upper - lower
  let hyst_centre = abs((upper + lower)/2)
  let hyst_error = 100*abs(hyst_width/40 - 1)
  echo "hyst_lower_mv = $&lower"
  echo "hyst_upper_mv = $&upper"
  echo "hyst_width_mv = $&hyst_width"
  echo "hyst_width_error_pct = $&hyst_error"
  echo "hyst_centre_mv = $&hyst_centre"
else
  echo "error: a hysteresis threshold lies outside 14 to 26 mV from VREF"
end
.endc
.end
