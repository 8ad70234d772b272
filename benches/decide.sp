elmcal decisions at 5 mV past the calibrated threshold, with supply ripple
* After calibration a staircase of 0.2 mV a strobe from -2 to 2 mV (strobes 60 to 80) finds the
* threshold with the supply steady. From strobe 82 the input sits at the threshold plus or minus
* 5 mV for 100 strobes in a fixed pseudo-random order. With ripple the same 100 follow inverted,
* so that every phase of the ripple meets both polarities. 100 strobes span exactly 33 periods
* of the 3.3 MHz ripple, which starts at 8.2 us. Strobe k rises at 50 ns + k x 100 ns, its
* input changes at the falling edge before it.
*
* The threshold is carried into the pattern by a sample-and-hold in the stimulus, in one
* transient, because the logic's Icarus co-simulation runs once in an ngspice process and a
* reset cannot restart it.

.param vcm=1.2
.param ripple=0
.csparam strobes={ripple > 0 ? 200 : 100}
.csparam tstop={ripple > 0 ? 28.2u : 18.2u}

.include cells/elmcal.spice

* SIMULATOR SETTINGS
* The co-simulated logic makes ngspice cut trtol from 7 to 1 for the whole circuit. trtol 5, the
* KLU solver, device bypass and a 10 ns step limit take 60% off the CPU time. At tt they moved
* the residual threshold, read in 0.01 mV steps, by 0.02 mV.
.option klu bypass=1

* pattern polarity of strobe k counted from 82, from the golden-angle sequence
.func polarity(k) = (k < 100 ? 1 : -1) * (sin(2.39996323*(k < 100 ? k : k - 100) + 0.7) > 0 ? 1 : -1)

* SUPPLY WITH RIPPLE
* The square's low level is min(max(vdd - ripple/2, 1.62), 1.98 - ripple), so it stays inside
* the supply range.
vsupply vdd_steady 0 {vdd}
vlevel vdd_level vdd_steady pulse(0 {min(max(vdd - ripple/2, 1.62), 1.98 - ripple) - vdd} 8.2u 1n 1n 1 2)
vripple vdd vdd_level pulse(0 {ripple} 8.2u 1n 1n {0.5/3.3e6 - 1n} {1/3.3e6})

* REFERENCE, STROBE AND RESET
vref vref_src 0 {vcm}
rref vref_src vref 1k
vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k

* THRESHOLD SEARCH
* found latches at the first high OUT on the staircase, and hold keeps the step's level.
bstair stair 0 v = (time > 6u ? -2m + 0.2m*(floor(time/100n) - 60) : -2m)
bfound 0 found i = (time > 6.06u && time < 8.1u && v(out) > 0.5*v(vdd_steady) && v(found) < 1) ? 1m : 0
cfound found 0 1p
rfound found 0 1t
bhold 0 hold i = (v(found) < 0.5) ? 1m*(v(stair) - v(hold)) : 0
chold hold 0 1p
rhold hold 0 1t

* PREAMP INPUT
bin in_src 0 v = {vcm} + (time < 6u ? 0 : (time < 8.2u ? v(stair)
+ : v(hold) - 0.1m + 5m*polarity(floor(time/100n) - 82)))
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
xlogic vdd 0 strobeb rst_n out fclk vdd 0 0 t0 t1 t2 t3 t4 t5 cal calb done slow ha hb hc dacen elmcal_logic
cout out 0 20f

.control
set xtrtol=5
save v(vdd) v(out) v(done) v(found) v(hold)
tran 10n $&tstop
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran tdone when v(done)=$&half rise=1
meas tran flag find v(found) at=8.15u
meas tran held find v(hold) at=8.15u
let threshold = (held - 0.1m)*1000
echo "threshold_mv = $&threshold"

let wrong = 0
let k = 0
while k lt strobes
  let ts = 50n + (82 + k)*100n + 40n
  meas tran level find v(out) at=$&ts
  let j = k
  let inverted = 0
  if k gt 99
    let j = k - 100
    let inverted = 1
  end
  let high = sin(2.39996323*j + 0.7) gt 0
  if inverted gt 0
    let high = 1 - high
  end
  if ((level gt half) & (high lt 0.5)) | ((level lt half) & (high gt 0.5))
    let wrong = wrong + 1
  end
  let k = k + 1
end

if (tdone lt 6u) & (flag gt 0.5)
  echo "errors = $&wrong"
else
  echo "error: calibration was not done before the staircase, or OUT did not change on it"
end
.endc
.end
