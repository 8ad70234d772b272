.include cells/elmcal_core.spice

.subckt elmcal_logic VDD VSS CLK RST_N DEC FCLK EN HYST1 HYST0 T0 T1 T2 T3 T4 T5 CAL CALB DONE SLOW HA HB HC DACEN

* INPUT BRIDGES
ainputs [CLK RST_N DEC FCLK EN HYST1 HYST0] [clk_d rst_n_d dec_d fclk_d en_d hyst1_d hyst0_d] threshold
.model threshold adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* CALIBRATION STATE MACHINE
acal [clk_d rst_n_d dec_d fclk_d en_d hyst1_d hyst0_d] [t5_d t4_d t3_d t2_d t1_d t0_d cal_d done_d slow_d hc_d hb_d ha_d hold_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/elmcal_cal.vvp"]

* OUTPUT DRIVERS
* The bridges only set levels. Kit buffers on VDD give the outputs real drive and the supply's ripple.
aoutputs [t5_d t4_d t3_d t2_d t1_d t0_d cal_d done_d slow_d hc_d hb_d ha_d hold_d] [t5_a t4_a t3_a t2_a t1_a t0_a cal_a done_a slow_a hc_a hb_a ha_a hold_a] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbt5 t5_a VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_1
xbt4 t4_a VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xbt3 t3_a VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xbt2 t2_a VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xbt1 t1_a VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xbt0 t0_a VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
xbcal cal_a VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
xicalb cal_a VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
xbdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
xbslow slow_a VSS VSS VDD VDD SLOW sky130_fd_sc_hd__buf_1
xbha ha_a VSS VSS VDD VDD HA sky130_fd_sc_hd__buf_1
xbhb hb_a VSS VSS VDD VDD HB sky130_fd_sc_hd__buf_1
xbhc hc_a VSS VSS VDD VDD HC sky130_fd_sc_hd__buf_1
xidacen hold_a VSS VSS VDD VDD DACEN sky130_fd_sc_hd__inv_1
.ends elmcal_logic

.subckt elmcal VDD VSS PIN VREF STROBE FCLK RST_N EN HYST1 HYST0 OUT DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xfilter VDD VSS PIN filtered FCLK slow EN elmcal_scfilt
xcore VDD VSS filtered VREF STROBE cal calb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT strobeb EN dacen ha hb hc elmcal_core
xlogic VDD VSS strobeb RST_N OUT FCLK EN HYST1 HYST0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 cal calb DONE slow ha hb hc dacen elmcal_logic

* WIRE LOADS
cwfiltered filtered VSS 3f
.ends elmcal
