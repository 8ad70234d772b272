calibration logic alone in d_cosim, for the model bench's image copy
* DEC stays high, so every bit is kept and DONE rises about 54 strobes after the release.

vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n 1.8)
vdec dec 0 1.8
vfclk fclk 0 pulse(0 1.8 20n 1n 1n 499n 1u)
ven en 0 1.8
vhyst1 hyst1 0 0
vhyst0 hyst0 0 0

ainputs [clk rst_n dec fclk en hyst1 hyst0] [clk_d rst_n_d dec_d fclk_d en_d hyst1_d hyst0_d] threshold
.model threshold adc_bridge in_low=0.9 in_high=0.9
acal [clk_d rst_n_d dec_d fclk_d en_d hyst1_d hyst0_d] [t5 t4 t3 t2 t1 t0 cal done slow groups2 groups1 groups0 dac_hold] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/elmcal_cal.vvp"]
adone [done] [done_a] level
.model level dac_bridge out_low=0 out_high=1.8

.control
tran 1n 7u
meas tran tdone when v(done_a)=0.9 rise=1
.endc
.end
