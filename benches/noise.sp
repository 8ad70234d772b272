elmcal input-referred noise, an estimate from .noise and the filter's kT/C
* The preamp and the latch's input stage are taken from .noise at the stage outputs with STROBE
* low, referred to the input by the low-frequency gain. The StrongARM's own noise during
* regeneration is not in .noise and is left out. The filter adds kT/C of its output node,
* which holds the sampled noise from one clock to the next. CAL is low and the code is 32.

.param vcm=1.2

.include cells/elmcal_core.spice

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k noisy=0
vstrobe strobe 0 0
vfclk fclk 0 0

* PREAMP INPUT
* Noiseless level sources, so that only the blocks' own noise is counted
vin in_src 0 dc {vcm} ac 1
rin in_src inp 10k noisy=0
rpin in_src pin 10k noisy=0
iprobe 0 inp dc 0 ac 1

xcore vdd 0 inp vref strobe cal calb t0 t1 t2 t3 t4 t5 out strobeb vdd vdd 0 0 0 elmcal_core
xfilter vdd 0 pin inp fclk 0 vdd elmcal_scfilt
cout out 0 20f

vcal cal 0 0
vcalb calb 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* temperature in C, for kT
btemp celsius 0 v = temper

.control
save all
set middle = "$&@vin[dc]"
let up = $middle + 0.5m
let down = $middle - 0.5m
set up = "$&up"
set down = "$&down"

* LOW-FREQUENCY GAIN TO THE STAGE OUTPUTS
alter vin dc=$up
op
let stage_up = v(xcore.xlatch.stagep) - v(xcore.xlatch.stagen)
set stage_up = "$&stage_up"
let celsius_now = v(celsius)
set celsius = "$&celsius_now"
alter vin dc=$down
op
let stage_gain = ($stage_up - (v(xcore.xlatch.stagep) - v(xcore.xlatch.stagen)))/1m
set stage_gain = "$&stage_gain"
alter vin dc=$middle

noise v(xcore.xlatch.stagep, xcore.xlatch.stagen) vin dec 10 1e3 1e10
let amplifier = onoise_total/abs($stage_gain)
set amplifier = "$&amplifier"

* CAPACITANCE AT THE FILTER OUTPUT
* From the admittance at 20 MHz, where the 10 kohm drive is a small real part
alter vin ac=0
ac lin 1 20meg 20meg
let capacitance = imag(1/v(inp))/(2*pi*20e6)
let ktc = sqrt(1.380649e-23*($celsius + 273.15)/capacitance)
let total = sqrt($amplifier^2 + ktc^2)*1e6
let amplifier_uv = $amplifier*1e6
let ktc_uv = ktc*1e6
let capacitance_ff = capacitance*1e15
echo "amplifier_uv = $&amplifier_uv"
echo "ktc_uv = $&ktc_uv"
echo "capacitance_ff = $&capacitance_ff"
echo "vn_uv = $&total"
.endc
.end
