elmcal calibration of the transistors, at one corner and seed
* Run by benches/model.py after the same header and netlist as model_blocks.sp, with the circuit
* lines in the same order, so both runs draw the same mismatch. The logic follows them, so its
* cells draw last. RST_N is released at 1.02 us, with the bias settled from the operating
* point, and the code is read after DONE.

.param vcm=1.2

.include cells/elmcal.spice

* SIMULATOR SETTINGS
* The co-simulated logic makes ngspice cut trtol from 7 to 1 for the whole circuit. trtol 5, the
* KLU solver, device bypass and a 10 ns step limit take 60% off the CPU time. At tt they moved
* the residual threshold, read in 0.01 mV steps, by 0.02 mV.
.option klu bypass=1

* SUPPLIES, REFERENCE AND CLOCKS
vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k
vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
rfclk fclk_src fclk 100

* PREAMP INPUT
vin in_src 0 dc {vcm}
rin in_src inp 10k noisy=0
rpin in_src pin 10k noisy=0
iprobe 0 inp dc 0 ac 1

* CIRCUIT
xcore vdd 0 inp vref strobe cal calb t0 t1 t2 t3 t4 t5 out strobeb vdd dacen ha hb hc elmcal_core
xfilter vdd 0 pin inp fclk slow vdd elmcal_scfilt
cout out 0 20f

* LOGIC
vrst rst_src 0 pwl(0 0 1.02u 0 1.021u {vdd})
rrst rst_src rst_n 1k
xlogic vdd 0 strobeb rst_n out fclk vdd 0 0 t0 t1 t2 t3 t4 t5 cal calb done slow ha hb hc dacen elmcal_logic

.control
set xtrtol=5
save v(vdd) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 10n 6.9u
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran tdone when v(done)=$&half rise=1
if tdone gt 6.8u
  echo "error: DONE did not rise"
else
  let code = 0
  let weight = 1
  foreach bit t0 t1 t2 t3 t4 t5
    meas tran level find v($bit) at=6.85u
    if level gt half
      let code = code + weight
    end
    let weight = 2*weight
  end
  echo "spice_code = $&code"
end
.endc
.end
