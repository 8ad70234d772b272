elmcal_scfilt interference at a harmonic of FCLK, shift of the filtered level
* The pin sits at VREF + 10 mV through 10 kohm with a square of {amplitude} peak to peak added.
* One run without the square, then one for each quarter period of delay of the square against
* FCLK. The filtered level settles to the mean of what C1 carries into C2, so the post script
* takes C1 as S1 opens, once the anti-alias sections have settled, rather than waiting seven
* filter time constants (240 us at 250 kHz) for C2.

.param fclk=1e6
.param finterference=5e6
.param vcm=1.2
.param amplitude=0.1
.param phase=0
.param square=0
.csparam stop={5u + 4.5/fclk}
.csparam step={0.01/fclk}
.options reltol=1e-4 chgtol=1e-18 method=gear gmin=1e-15

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLOCK
vfclk fclk_source 0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rfclk fclk_source fclk 50

* PIN
vlevel level 0 {vcm + 10m}
vsquare pin level pulse({-square*amplitude/2} {square*amplitude/2} {phase/finterference} 2n 2n
+ {0.5/finterference - 2n} {1/finterference})
rpin pin in 10k

xdut vdd vss in out fclk elmcal_scfilt

* PREAMP LOAD
* The preamp's own diode takes its bias from the bench, as the bias block would give it.
vref vref 0 {vcm}
vcal cal 0 0
vcalb calb 0 {vdd}
ipre vdd ipre 1u
xpreamp vdd vss out vref cal calb outp outn ipre elmcal_preamp

.ic v(out)={vcm + 10m} v(xdut.sample)={vcm + 10m} v(xdut.antialias1)={vcm + 10m}
+ v(xdut.antialias2)={vcm + 10m}

.control
set wr_singlescale
set wr_vecnames
save xdut.phase1 xdut.sample
tran $&step $&stop
wrdata alias_reference.dat v(xdut.phase1) v(xdut.sample)
foreach quarter 0 1 2 3
  alterparam square = 1
  alterparam phase = $quarter/4
  reset
  save xdut.phase1 xdut.sample
  tran $&step $&stop
  wrdata alias_phase{$quarter}.dat v(xdut.phase1) v(xdut.sample)
end
.endc

.end
