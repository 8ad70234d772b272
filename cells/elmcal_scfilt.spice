.subckt elmcal_scfilt VDD VSS IN OUT FCLK SLOW EN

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

* PHASE DRIVERS
* Each phase drives the sampling switch of one half of C1 and the sharing switch of the other.
* The late complement turns an NMOS dummy on after its NMOS switch is off, in the same order
* as the PMOS pair, so the dummy takes its charge from OUT and not through the switch.
xph1ap phase1_b nor1 phasesupply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1an phase1_b nor1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1bp phase1 phase1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1bn phase1 phase1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1cp phase1_late phase1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph1cn phase1_late phase1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2ap phase2_b nor2 phasesupply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2an phase2_b nor2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2bp phase2 phase2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2bn phase2 phase2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2cp phase2_late phase2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xph2cn phase2_late phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load

* POWER-DOWN
* With EN low the first stage of both phase drivers loses its supply and is pulled low, so both
* phases stay high, S1 and S2 stay closed, and C2 follows the pin through the anti-alias stage
* without a clock.
xpdp powerdown EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpdn powerdown EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpds phasesupply powerdown VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the driver it feeds, one phase rises at a time
xpd1 phase1_b powerdown VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpd2 phase2_b powerdown VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* RANGE INPUT
xslowp slow_b SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xslown slow_b SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* ANTI-ALIAS STAGE
* Two equal RC sections ahead of S1. Their corner follows the clock, because a fixed corner low
* enough for 250 kHz would slow the filter itself at 1 MHz. With SLOW low a transmission gate
* shorts three quarters of each resistor, which puts the poles near 134 and 920 kHz, and with
* SLOW high near 34 and 235 kHz. Sampling the two halves of C1 half a clock apart cancels
* interference at odd multiples of FCLK, so the sections need only attenuate twice FCLK.
xra1a IN tap1 VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, with 2 pF a time constant of 0.44 clock at 1 MHz
xra1b tap1 bypass1a VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, shorted at 1 MHz
xra1c bypass1a bypass1b VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, shorted at 1 MHz
xra1d bypass1b antialias1 VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, shorted at 1 MHz
xca1a antialias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two a section
xca1b antialias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xra2a antialias1 tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm
xra2b tap2 bypass2a VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, shorted at 1 MHz
xra2c bypass2a bypass2b VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, shorted at 1 MHz
xra2d bypass2b antialias2 VSS sky130_fd_pr__res_high_po w=0.35 l=222 $ 222 kohm, shorted at 1 MHz
xca2a antialias2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 40 times a half of C1, so each sample dips it by 2.5% of the difference
xca2b antialias2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* RANGE SWITCHES
* The PMOS carries the gate over the input's common mode. It is low-Vt because a standard
* PMOS of 4.2 um still gave 42 kohm at 1.0 V, 1.62 V and -40 C, a fifth of the section.
xbp1 tap1 SLOW antialias1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 9 kohm or less from 1.0 to 1.4 V at tt, ss_cold and ff_hot
xbn1 tap1 slow_b antialias1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ halves the gate's resistance at 1.0 V at ff_hot
xbp2 tap2 SLOW antialias2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 9 kohm or less from 1.0 to 1.4 V at tt, ss_cold and ff_hot
xbn2 tap2 slow_b antialias2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ halves the gate's resistance at 1.0 V at ff_hot

* SAMPLING SWITCHES S1
* Half 1 of C1 samples on phase 1 and half 2 on phase 2. S1 has no dummy on C1. What such a
* dummy took from C1 as S1 opens, its twin on the S2 side would give back as S2 closes, so the
* pair would only add to the C1 node. The charge that S1 leaves on C1 is taken back by the S2
* channel as it forms.
xs1n1 antialias2 phase1 sample1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 $ minimum, balances the PMOS charge at ff_hot
xs1p1 antialias2 phase1_b sample1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 $ minimum, settles C1 in a few ns at ss_cold and 1.0 V
xs1n2 antialias2 phase2 sample2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 $ minimum, as xs1n1
xs1p2 antialias2 phase2_b sample2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 $ minimum, as xs1p1

* SHARING SWITCHES S2
* The dummies on OUT are the size of the switch, because half of it is narrower than the kit
* allows. A charge error on OUT counts only a sixteenth of the same error on a half of C1.
xs2n1 sample1 phase2 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.29 ps=1.42 $ minimum, shares the C1 diffusion with S1
xs2p1 sample1 phase2_b OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.29 ps=1.42 $ minimum, shares the C1 diffusion with S1
xs2dn1 OUT phase2_late OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xs2n1
xs2dp1 OUT phase2 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xs2p1
xs2n2 sample2 phase1 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.29 ps=1.42 $ minimum, shares the C1 diffusion with S1
xs2p2 sample2 phase1_b OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.29 ps=1.42 $ minimum, shares the C1 diffusion with S1
xs2dn2 OUT phase1_late OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xs2n2
xs2dp2 OUT phase1 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xs2p2

* CAPACITORS
* Every capacitor is the same 50 fF unit, so the ratio holds over the edge bias of the cap
* corners. Two shares of 1/17 a clock give a pole of 0.886, 3% faster than 8/9, against the
* anti-alias resistance and the load on OUT, which slow it by about 7%.
xc1a sample1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, half 1 of C1
xc1b sample2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, half 2 of C1
xc2a1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 1 of 8, two halves
xc2a2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2b1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 2 of 8
xc2b2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2c1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 3 of 8
xc2c2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2d1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 4 of 8
xc2d2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2e1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 5 of 8
xc2e2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2f1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 6 of 8
xc2f2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2g1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 7 of 8
xc2g2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2h1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C2 unit 8 of 8
xc2h2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ends elmcal_scfilt
