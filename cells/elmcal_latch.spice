.subckt elmcal_latch VDD VSS INP INN STROBE OUT OUTB STROBEB IPRE EN

* STROBE BUFFER
xm1 STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only drives the next inverter and 5 fF
xm2 STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for even edges
xm3 clock STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falling clock only starts the reset
xm4 clock STROBEB clocksupply VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ rising clock starts the decision, about 6 fF of gates

* POWER-DOWN
* With EN low the clock driver loses its supply and the clock is held low, so the StrongARM
* stays in reset while STROBEB still clocks the logic. The SR latch is reset at the same time,
* so OUT is low while EN is low and stays low until the first decision after EN rises.
xm36 clocksupply enb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.68 ps=5.68 $ twice the clock driver, so the rising clock slows by a third at most
xm37 clock enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xm38 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xm39 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xm40 state enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overpowers the SR latch's stacked pfets, which are idle with the clock held

* INPUT STAGE
* The StrongARM's tail step pulls its gates down by about 0.2 V on every strobe. This stage takes
* that kick on its own loads, so it reaches neither the DAC's steering nodes, where it would turn
* into a code-dependent offset, nor the preamp gates.
xm32 stagen INP stagetail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 1 uA, small overlap toward the preamp
xm33 stagep INN stagetail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 1 uA, small overlap toward the preamp
xr1 VDD stagep VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, gain 2 and a drop of 0.1 V
xr2 VDD stagen VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
* When the StrongARM resets, its input pair's channel charge lifts these nodes. Held by the
* loads alone they rose 1.1 V above VDD at ff, so each carries 53 fF, which keeps them within
* 0.2 V of VDD and still settles in 7 ns, well inside the 50 ns before the next decision.
xc1 stagep VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF with its edges at tt
xc2 stagen VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF with its edges at tt
xm34 stagetail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, same as the preamp's
xm35 stagetail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, 2 uA in all

* STRONGARM
xm5 tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, sets the integration rate
xm6 drainp stagep tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, area for offset, small for kickback
xm7 drainn stagen tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, area for offset, small for kickback
xm8 latchp latchn drainp VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration nfet, its offset reaches the input at 0.4
xm9 latchn latchp drainn VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration nfet, its offset reaches the input at 0.4
xm10 latchp latchn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration pfet, holds the losing side high
xm11 latchn latchp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration pfet, holds the losing side high
xm12 latchp clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
xm13 latchn clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
xm14 drainp clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
xm15 drainn clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum

* LATCH OUTPUT INVERTERS
* The SR latch is driven through inverters because a NAND input would load
* the StrongARM outputs with a capacitance that depends on the held state,
* and that pulls each decision toward the previous one by about 17 mV.
xm16 winp latchp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
xm17 winp latchp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge sets the SR latch
xm18 winn latchn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
xm19 winn latchn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge resets the SR latch

* SR LATCH
xm20 stateb winp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm21 stateb state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm22 stackp winp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
xm23 stateb state stackp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
xm24 state winn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm25 state stateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm26 stackn winn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
xm27 state stateb stackn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum

* OUTPUT BUFFERS
xm28 OUT stateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 20 fF OUT load
xm29 OUT stateb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the 20 fF OUT load
xm30 OUTB state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few fF of load
xm31 OUTB state VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few fF of load

.ends
