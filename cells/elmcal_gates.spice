.include cells/elmcal_core.spice
.include build/elmcal_cal.spice

.subckt elmcal_logic_gates VDD VSS CLK RST_N DEC FCLK EN HYST1 HYST0 T0 T1 T2 T3 T4 T5 CAL CALB DONE SLOW HA HB HC DACEN
* The latch's STROBEB inverter is sized for 5 fF, and the 41 registers' clock pins take about
* 75 fF, so one kit clock buffer stands in for the clock tree.
xbclk CLK VSS VSS VDD VDD clk_tree sky130_fd_sc_hd__clkbuf_1
xcal VDD VSS clk_tree RST_N DEC FCLK EN HYST0 HYST1 T0 T1 T2 T3 T4 T5 CAL DONE SLOW HA HB HC hold elmcal_cal
xicalb CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
xidacen hold VSS VSS VDD VDD DACEN sky130_fd_sc_hd__inv_1
.ends elmcal_logic_gates

.subckt elmcal_gates VDD VSS PIN VREF STROBE FCLK RST_N EN HYST1 HYST0 OUT DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xfilter VDD VSS PIN filtered FCLK slow EN elmcal_scfilt
xcore VDD VSS filtered VREF STROBE cal calb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT strobeb EN dacen ha hb hc elmcal_core
xlogic VDD VSS strobeb RST_N OUT FCLK EN HYST1 HYST0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 cal calb DONE slow ha hb hc dacen elmcal_logic_gates

* WIRE LOADS
cwfiltered filtered VSS 3f
.ends elmcal_gates
