.subckt elmcal_bias VDD VSS IPRE IDAC EN

* NMOS CORE
xmn_diode ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 keeps 0.5 uA in weak inversion and VGS low at ss_cold
xmn_wide0 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 1 of 8, K = 8 puts n kT/q ln(8) on the resistor
xmn_wide1 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 2 of 8
xmn_wide2 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 3 of 8
xmn_wide3 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 4 of 8
xmn_wide4 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 5 of 8
xmn_wide5 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 6 of 8
xmn_wide6 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 7 of 8
xmn_wide7 ndrain ngate degen VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy 8 of 8
xmn_casdiode ncas ncas ngate VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VT and wide, so the PMOS cascode above it keeps 0.19 V at ss_cold
xmn_cas pgate ncas ndrain VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow on purpose, its drain is capacitance from pgate to VSS

* DEGENERATION
xr_deg0 degen deg1 VSS sky130_fd_pr__res_high_po w=0.69 l=70.25 $ four equal segments, 134 kohm in all sets 0.5 uA a branch at tt
xr_deg1 deg1 deg2 VSS sky130_fd_pr__res_high_po w=0.69 l=70.25 $ segment 2 of 4
xr_deg2 deg2 deg3 VSS sky130_fd_pr__res_high_po w=0.69 l=70.25 $ segment 3 of 4
xr_deg3 deg3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=70.25 $ segment 4 of 4

* PMOS MIRROR
xmp_diode cas_diode pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 16 um2 for matching, low VT to fit the stack at ss_cold
xmq_diode pgate pcas cas_diode VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, W/L 4 so it needs less VSG than the unit
xmp_core cas_core pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmq_core ncas pcas cas_core VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* OUTPUTS
xmp_pre0 cas_pre0 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, two units give 1.0 uA
xmq_pre0 IPRE pcas cas_pre0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xmp_pre1 cas_pre1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmq_pre1 IPRE pcas cas_pre1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xmp_dac0 cas_dac0 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, two units give 1.0 uA
xmq_dac0 IDAC pcas cas_dac0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xmp_dac1 cas_dac1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmq_dac1 IDAC pcas cas_dac1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* CASCODE BIAS
xmp_bias cas_bias pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/19 of a unit, leaves the units 0.25 V of VSD at ss_cold
xmq_bias pcas pcas cas_bias VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the cascodes
xmn_bias pcas ngate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the diode, 0.25 uA

* START-UP
xms_pull0 kick enb pull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, about 0.55 uA at tt, fast enough on kick's drawn wiring for the 1 us budget
xms_pull1 pull enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the pull-up, both gates on ENB so that power-down cuts it
xms_sense0 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the diode
xms_sense1 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second copy, twice the core current beats the pull-up at every corner
xms_kick pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, still tens of uA while kick is high
xms_kickcas pcas kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same, the cascodes block the kick unless pcas comes down too

* POWER DOWN
* EN low holds both PMOS gate lines at VDD and ngate and kick at VSS, so every branch is off and
* a rising EN restarts the bias from the zero-current state through the start-up leg.
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter for ENB
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_pgate pgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only has to discharge the filter capacitor within the power-down
xmoff_pcas pcas EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmoff_ngate ngate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmoff_kick kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pull-up is already cut

* FILTER
xc_filter pgate VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, more cuts supply ripple further but slows start-up

.ends
