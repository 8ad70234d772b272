elmcal supply current in power-down, STROBE and FCLK stopped, logic in kit cells
* The logic is reset and sees EN fall on its running clock, then both clocks stop low at 1 us.
* The average runs from 3 to 4 us, after the DAC's steering nodes and the preamp outputs have
* run down.

.param vcm=1.2

.include cells/elmcal_gates.spice

* As in the supply bench: Gear against ringing on the kit cells' nodes, KLU and bypass.
.option method=gear klu bypass=1

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
bstrobe strobe_gated 0 v = time < 1u ? v(strobe_src) : 0
rstrobe strobe_gated strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
bfclk fclk_gated 0 v = time < 1u ? v(fclk_src) : 0
rfclk fclk_gated fclk 100
vrst rst_n 0 0
ven en_src 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0)
ren en_src en 1k

vpin pin_src 0 {vcm + 10m}
rpin pin_src pin 10k

xdut vdd 0 pin vref strobe fclk rst_n en 0 0 out done t0 t1 t2 t3 t4 t5 elmcal_gates
cout out 0 20f
.ic v(xdut.filtered)={vcm + 10m}

.control
save v(vdd) v(out) i(vdd)
tran 10n 4u
meas tran current avg i(vdd) from=3u to=4u
meas tran outlevel find v(out) at=4u
let idd = -current*1e9
echo "idd_off_na = $&idd"
let out_mv = 1000*outlevel
echo "out_off_mv = $&out_mv"
.endc
.end
