.subckt elmcal_scfilt VDD VSS IN OUT FCLK

* CLOCK INPUT BUFFER
xbuf1p clock_b FCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xbuf1n clock_b FCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xbuf2p clock clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xbuf2n clock clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load

* NON-OVERLAP LATCH
* Each NOR is released by a delayed copy of the far phase's own switch gate, so a phase can only
* rise at least 200 ps after the other phase has left its switches.
xnor1pa stack1 clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the series stack
xnor1pb nor1 delay2 stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the series stack
xnor1na nor1 clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor1nb nor1 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor2pa stack2 clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the series stack
xnor2pb nor2 delay1 stack2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the series stack
xnor2na nor2 clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor2nb nor2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* NON-OVERLAP DELAYS
xdl1ap delay1_b phase1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl1an delay1_b phase1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl1bp delay1 delay1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl1bn delay1 delay1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl2ap delay2_b phase2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl2an delay2_b phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl2bp delay2 delay2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
xdl2bn delay2 delay2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay

* PHASE 1 DRIVERS
xph1ap phase1_b nor1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1an phase1_b nor1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1bp phase1 phase1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1bn phase1 phase1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load

* PHASE 2 DRIVERS
* The late complement turns the NMOS dummy on after the NMOS switch is off, in the same order
* as the PMOS pair, so the dummy takes its charge from OUT and not through the switch.
xph2ap phase2_b nor2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2an phase2_b nor2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2bp phase2 phase2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2bn phase2 phase2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2cp phase2_late phase2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2cn phase2_late phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load

* ANTI-ALIAS STAGE
* Two RC sections ahead of S1, with poles near 120 kHz and 850 kHz. S1 samples at one point of
* FCLK, so interference at a harmonic of FCLK would be sampled at the same phase every clock
* and land at DC. The 330 kohm in series moves the SC corner by 3% at 1 MHz. The slow pole
* still bends the first samples of a step, which the pole fit leaves out.
xra1 IN antialias1 VSS sky130_fd_pr__res_high_po w=0.35 l=164 $ 164 kohm, poly so the leakage error stays in microvolts
xra2 antialias1 antialias2 VSS sky130_fd_pr__res_high_po w=0.35 l=164 $ 164 kohm
xca1a antialias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, three a section
xca1b antialias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca1c antialias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2a antialias2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 30 times C1, so each sample dips it by 3% of the difference
xca2b antialias2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2c antialias2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SAMPLING SWITCH S1
* S1 has no dummy on C1. What such a dummy took from C1 as S1 opens, its twin on the S2 side
* would give back as S2 closes, so the pair would only add to the 2 fF on the C1 node. The
* charge that S1 leaves on C1 is taken back by the S2 channel as it forms.
* The NMOS of S1 is kept minimum. Behind the anti-alias capacitors a 0.3 um NMOS left OUT
* 0.6 mV low at ff_hot, where it conducts most. At ss_cold it is off and its size does nothing.
xs1n antialias2 phase1 sample VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 $ minimum, balances the PMOS charge at ff_hot
xs1p antialias2 phase1_b sample VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 $ minimum, settles C1 in a few ns at ss_cold and 1.0 V

* SHARING SWITCH S2
* The dummies on OUT are the size of the switch, because half of it is narrower than the kit
* allows. A charge error on OUT counts only an eighth of the same error on C1.
xs2n sample phase2 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.29 ps=1.42 $ minimum, shares the C1 diffusion with S1
xs2p sample phase2_b OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.29 ps=1.42 $ minimum, shares the C1 diffusion with S1
xs2dn OUT phase2_late OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xs2n
xs2dp OUT phase2 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xs2p

* CAPACITORS
* C2 is eight copies of the C1 unit, so the ratio holds over the edge bias of the cap corners.
xc1 sample VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
xc2a OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 1 of 8
xc2b OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 2 of 8
xc2c OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 3 of 8
xc2d OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 4 of 8
xc2e OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 5 of 8
xc2f OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 6 of 8
xc2g OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 7 of 8
xc2h OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C2 unit 8 of 8

* WIRE ESTIMATES
cwsample sample VSS 0.3f $ short strap from the switches to the C1 plate
cwantialias antialias2 VSS 2f $ strap from the anti-alias array to S1
cwout OUT VSS 2f $ route across the C2 array and on to the CAL mux
cwphase1 phase1 VSS 0.5f $ route to the switch gates
cwphase1b phase1_b VSS 0.5f $ route to the switch gates
cwphase2 phase2 VSS 0.5f $ route to the switch gates
cwphase2b phase2_b VSS 0.5f $ route to the switch gates

.ends elmcal_scfilt
