elmcal_scfilt step response and DC error

.param fclk=1e6
* The default gmin of 1 pS across every junction leaks a few pA off OUT, which the 40 Mohm of
* the filter at 250 kHz turns into 0.1 mV. It is lowered so that the kit's diodes set the leakage.
* The charge tolerance is the default, because 1e-18 C took six times the CPU time and moved the
* DC error at tt by 1 uV.
.options reltol=1e-4 method=gear gmin=1e-15

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLOCK
vfclk fclk_source 0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rfclk fclk_source fclk 50

* RANGE
* SLOW is high below 500 kHz, as the logic sets it from its count of strobes a clock.
vslow slow 0 {fclk < 5e5 ? vdd : 0}

* PIN
* The step lands 0.12 of a period after a rising edge, clear of both clock edges.
vpin pin 0 pwl(0 1.1 {10.37/fclk} 1.1 {10.37/fclk+1n} 1.2)
rpin pin in 10k

xdut vdd vss in out fclk slow vdd elmcal_scfilt

* PREAMP LOAD
* The preamp passes OUT to its input pair, CAL low, with VREF at the final pin level.
.include cells/elmcal_bias.spice
.include cells/elmcal_preamp.spice
vref vref 0 1.2
vcal cal 0 0
vcalb calb 0 {vdd}
xbias vdd vss ipre idac vdd elmcal_bias
xpreamp vdd vss out vref cal calb outp outn ipre vdd elmcal_preamp
cidac idac vss 5f

.ic v(out)=1.1 v(xdut.sample1)=1.1 v(xdut.sample2)=1.1
* The run ends 70 clocks after the step, where (8/9)^70 of the step, 0.05 mV, is still to come.
.tran {0.002/fclk} {80.37/fclk} 0 {0.02/fclk}

.control
save fclk out pin
run
set wr_singlescale
set wr_vecnames
wrdata filter.dat v(fclk) v(out) v(pin)

.endc

.end
