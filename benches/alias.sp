elmcal_scfilt interference at a harmonic of FCLK, shift of the filtered level
* The pin sits at VREF + 10 mV through 10 kohm with a square of {amplitude} peak to peak added.
* One run without the square, then one for each quarter period of delay of the square against
* FCLK. The filtered level settles to the mean of what the two halves of C1 carry into C2, so
* the post script takes each half as its S1 opens, once the anti-alias sections have settled
* (5 clocks), rather than waiting seven filter time constants (240 us at 250 kHz) for C2. A
* square at a harmonic of FCLK repeats every clock, so one clock is sampled. Below FCLK the run
* samples a whole period of the square (four clocks at a quarter of FCLK), so that its own mean
* is zero over the samples.

.param fclk=1e6
.param finterference=5e6
.param vcm=1.2
.param amplitude=0.1
.param phase=0
.param square=0
.csparam stop={(5 + max(1, floor(fclk/finterference + 0.5)))/fclk}
.csparam step={0.01/fclk}
* Device bypass took a quarter off the CPU time and moved the shifts at tt by 0.02 mV or less.
.options reltol=1e-4 method=gear gmin=1e-15
.option bypass=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLOCK
vfclk fclk_source 0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rfclk fclk_source fclk 50

* RANGE
vslow slow 0 {fclk < 5e5 ? vdd : 0}

* PIN
vlevel level 0 {vcm + 10m}
* A delay of half a period or more is taken as the inverted square with half a period less, so
* that the square is periodic from the start and no late edge leaves a step on the anti-alias
* capacitors.
vsquare pin level pulse({(phase < 0.5 ? -1 : 1)*square*amplitude/2} {(phase < 0.5 ? 1 : -1)*square*amplitude/2}
+ {(phase < 0.5 ? phase : phase - 0.5)/finterference} 2n 2n {0.5/finterference - 2n} {1/finterference})
rpin pin in 10k

xdut vdd vss in out fclk slow vdd elmcal_scfilt

* PREAMP LOAD
* The preamp's own diode takes its bias from the bench, as the bias block would give it.
vref vref 0 {vcm}
vcal cal 0 0
vcalb calb 0 {vdd}
ipre vdd ipre 1u
xpreamp vdd vss out vref cal calb outp outn ipre vdd elmcal_preamp

.ic v(out)={vcm + 10m} v(xdut.sample1)={vcm + 10m} v(xdut.sample2)={vcm + 10m}
+ v(xdut.antialias1)={vcm + 10m} v(xdut.antialias2)={vcm + 10m}

.control
set wr_singlescale
set wr_vecnames
save xdut.phase1 xdut.sample1 xdut.phase2 xdut.sample2
tran $&step $&stop
wrdata alias_reference.dat v(xdut.phase1) v(xdut.sample1) v(xdut.phase2) v(xdut.sample2)
foreach quarter 0 1 2 3
  alterparam square = 1
  alterparam phase = $quarter/4
  reset
  save xdut.phase1 xdut.sample1 xdut.phase2 xdut.sample2
  tran $&step $&stop
  wrdata alias_phase{$quarter}.dat v(xdut.phase1) v(xdut.sample1) v(xdut.phase2) v(xdut.sample2)
end
.endc

.end
