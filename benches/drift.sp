elmcal threshold drift across temperature after one calibration at 27 C
* Calibration is a search on the sign of the preamp's output current with both outputs held at
* their 27 C level and CAL high, which is what the latch decides on, less its own offset. The
* code is then held, CAL goes low, a nulling loop drives INP until the outputs are equal, and
* the threshold is swept from -40 to 105 C in 5 C steps, against its level at 27 C. The latch's
* offset over the preamp gain is not included.

.param vcm=1.2

.include cells/elmcal_core.spice

vdd vdd 0 {vdd}
vref vref 0 {vcm}
vstrobe strobe 0 0
.nodeset v(inp)={vcm}
enull inp vref xcore.outn xcore.outp 1000

xcore vdd 0 inp vref strobe cal calb t0 t1 t2 t3 t4 t5 out strobeb vdd vdd 0 0 0 elmcal_core
cout out 0 20f

vcal cal 0 {vdd}
vcalb calb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* OUTPUT HOLD
vholdp holdp 0 0
vholdn holdn 0 0
vhold hold 0 0
sholdp xcore.outp holdp hold 0 closed
sholdn xcore.outn holdn hold 0 closed
.model closed sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
* Each analysis opens a new plot, so results are kept as variables (set)
set vdd_level = "$&@vdd[dc]"

* CALIBRATION AT 27 C
dc temp 27 27 1
let level = (v(xcore.outp) + v(xcore.outn))/2
set level = "$&level"
alter vholdp dc=$level
alter vholdn dc=$level
alter vhold dc=1
set code = 0
foreach bit 5 4 3 2 1 0
  let trial = $code + 2^$bit
  set trial = "$&trial"
  let position = 0
  foreach source vt0 vt1 vt2 vt3 vt4 vt5
    let level_bit = floor($trial/2^position) - 2*floor($trial/2^(position + 1))
    if level_bit gt 0.5
      alter $source dc=$vdd_level
    else
      alter $source dc=0
    end
    let position = position + 1
  end
  dc temp 27 27 1
  let current = i(vholdp) - i(vholdn)
  if current gt 0
    set code = $trial
  end
end
echo "code = $code"

* HELD CODE, CAL LOW, ACROSS TEMPERATURE
let position = 0
foreach source vt0 vt1 vt2 vt3 vt4 vt5
  let level_bit = floor($code/2^position) - 2*floor($code/2^(position + 1))
  if level_bit gt 0.5
    alter $source dc=$vdd_level
  else
    alter $source dc=0
  end
  let position = position + 1
end
alter vhold dc=0
alter vcal dc=0
alter vcalb dc=$vdd_level
dc temp 27 27 1
let reference = (v(inp) - v(vref))*1000
set reference = "$&reference"
dc temp -40 105 5
let threshold = (v(inp) - v(vref))*1000
let reference = $reference
let drift = vecmax(abs(threshold - reference))
let cold = threshold[0]
let hot = threshold[29]
echo "threshold_27_mv = $&reference"
echo "threshold_cold_mv = $&cold"
echo "threshold_hot_mv = $&hot"
echo "drift_mv = $&drift"
.endc
.end
