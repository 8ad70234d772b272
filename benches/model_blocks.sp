elmcal model terms from the blocks, at one corner and seed
* Run by benches/model.py after the corner's header and netlist. The circuit lines come in the
* same order as in model_cal.sp, so the two runs of one seed draw the same mismatch. Each term
* is printed as "name = value" in SI units for the model.

.param vcm=1.2

.include cells/elmcal_core.spice

* SUPPLIES, REFERENCE AND CLOCKS
vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k
vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
rfclk fclk_src fclk 100

* PREAMP INPUT
* The level sources are noiseless, so that .noise holds only the blocks' own noise.
vin in_src 0 dc {vcm} ac 1
rin in_src inp 10k noisy=0
rpin in_src pin 10k noisy=0
iprobe 0 inp dc 0 ac 1

* CIRCUIT
xcore vdd 0 inp vref strobe cal calb t0 t1 t2 t3 t4 t5 out strobeb vdd vdd 0 0 0 elmcal_core
xfilter vdd 0 pin inp fclk 0 vdd elmcal_scfilt
cout out 0 20f

* CONTROLS
vcal cal 0 {vdd}
vcalb calb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* OUTPUT HOLD
* Switches tie the preamp outputs to two sources, so the currents of the pair, loads and DAC
* can be read at one output voltage, and the latch can be driven alone.
vholdp holdp 0 0
vholdn holdn 0 0
vhold hold 0 0
sholdp xcore.outp holdp hold 0 closed
sholdn xcore.outn holdn hold 0 closed
.model closed sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
* Each analysis opens a new plot, so a result is kept as a variable (set) once worked out.
save all
set vdd_level = "$&@vdd[dc]"
set middle = "$&@vin[dc]"
let up = $middle + 0.5m
let down = $middle - 0.5m
set up = "$&up"
set down = "$&down"

* OUTPUT LEVEL AT MID-SCALE
op
let output_level = (v(xcore.outp) + v(xcore.outn))/2
set output_level = "$&output_level"
echo "output_level = $output_level"

* PREAMP AND LATCH-STAGE GAIN
alter vcal dc=0
alter vcalb dc=$vdd_level
alter vin dc=$up
op
let out_up = v(xcore.outp) - v(xcore.outn)
let stage_up = v(xcore.xlatch.stagep) - v(xcore.xlatch.stagen)
set out_up = "$&out_up"
set stage_up = "$&stage_up"
alter vin dc=$down
op
let gain = ($out_up - (v(xcore.outp) - v(xcore.outn)))/1m
let stage_gain = ($stage_up - (v(xcore.xlatch.stagep) - v(xcore.xlatch.stagen)))/1m
set stage_gain = "$&stage_gain"
echo "gain = $&gain"
echo "stage_gain = $&stage_gain"
alter vin dc=$middle

* NOISE OF THE PREAMP AND THE LATCH'S INPUT STAGE
* Referred to the input through the low-frequency gain. STROBE is low, so the StrongARM is
* reset and only its input stage is live.
noise v(xcore.xlatch.stagep, xcore.xlatch.stagen) vin dec 10 1e3 1e10
let noise_amplifier = onoise_total/abs($stage_gain)
echo "noise_amplifier = $&noise_amplifier"

* CAPACITANCE AT THE FILTER OUTPUT
* From the admittance at 20 MHz, where the 10 kohm drive is a small real part
alter vin ac=0
ac lin 1 20meg 20meg
let output_capacitance = imag(1/v(inp))/(2*pi*20e6)
echo "output_capacitance = $&output_capacitance"

* KICK AT THE PREAMP INPUT
* The gates' differential level just before each strobe, strobes 5 to 9, less its DC value.
* In calibration both gates sit on VREF, in use the P gate is on the filter output.
let mode = 0
while mode lt 2
  if mode eq 0
    alter vcal dc=$vdd_level
    alter vcalb dc=0
  else
    alter vcal dc=0
    alter vcalb dc=$vdd_level
  end
  set mode = "$&mode"
  op
  let static = v(xcore.xpreamp.gatep) - v(xcore.xpreamp.gaten)
  set static = "$&static"
  tran 1n 1u
  let kick = 0
  let k = 5
  while k lt 10
    let ts = 50n + k*100n - 1n
    meas tran gate_p find v(xcore.xpreamp.gatep) at=$&ts
    meas tran gate_n find v(xcore.xpreamp.gaten) at=$&ts
    let kick = kick + (gate_p - gate_n - $static)/5
    let k = k + 1
  end
  let mode = $mode
  if mode eq 0
    echo "kick_calibration = $&kick"
  else
    echo "kick_operation = $&kick"
  end
  let mode = mode + 1
end

* OUTPUT CURRENTS
* With both outputs held at the mid-scale level, the difference of the two hold currents is
* the preamp's output current, which grows with the input.
alter vholdp dc=$output_level
alter vholdn dc=$output_level
alter vhold dc=1
alter vcal dc=$vdd_level
alter vcalb dc=0
alter vt5 dc=0
op
let current_zero = i(vholdp) - i(vholdn)
set current_zero = "$&current_zero"
echo "current_zero = $current_zero"
let bit = 0
foreach source vt0 vt1 vt2 vt3 vt4 vt5
  set bit = "$&bit"
  alter $source dc=$vdd_level
  op
  let weight = i(vholdp) - i(vholdn) - $current_zero
  echo "weight_$bit = $&weight"
  alter $source dc=0
  let bit = $bit + 1
end

* HALF UNIT
alter vcal dc=0
alter vcalb dc=$vdd_level
op
let half_unit = $current_zero - (i(vholdp) - i(vholdn))
echo "half_unit = $&half_unit"

* TRANSCONDUCTANCE
alter vt5 dc=$vdd_level
alter vin dc=$up
op
let current_up = i(vholdp) - i(vholdn)
set current_up = "$&current_up"
alter vin dc=$down
op
let transconductance = ($current_up - (i(vholdp) - i(vholdn)))/1m
set transconductance = "$&transconductance"
echo "transconductance = $transconductance"
alter vin dc=$middle

* SUPPLY SENSITIVITY
* Threshold shift in use at mid-scale for 100 mV of supply
op
let current_middle = i(vholdp) - i(vholdn)
set current_middle = "$&current_middle"
let supply_up = $vdd_level + 0.05
alter vdd dc=$&supply_up
op
let supply_shift = -(i(vholdp) - i(vholdn) - $current_middle)/$transconductance*2
echo "supply_shift = $&supply_shift"
alter vdd dc=$vdd_level

* LATCH OFFSET
* The latch alone, its inputs held about the mid-scale level, found by bisection on one strobe
* a step. OUT is read 8 ns into the strobe, five times the delay at the slow corner.
set low = -40m
set high = 40m
let step = 0
while step lt 10
  set step = "$&step"
  let trial = ($low + $high)/2
  set trial = "$&trial"
  let side_p = $output_level + $trial/2
  let side_n = $output_level - $trial/2
  alter vholdp dc=$&side_p
  alter vholdn dc=$&side_n
  tran 0.1n 60n
  meas tran level find v(out) at=58n
  if level gt $vdd_level/2
    set high = $trial
  else
    set low = $trial
  end
  let step = $step + 1
end
let latch_offset = ($low + $high)/2
if ($high gt 39m) | ($low lt -39m)
  echo "error: the latch offset lies outside the bisection's range"
else
  echo "latch_offset = $&latch_offset"
end
.endc
.end
