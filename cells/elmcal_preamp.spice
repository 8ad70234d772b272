.subckt elmcal_preamp VDD VSS INP INN CAL CALB OUTP OUTN IPRE EN

* CAL MUX
* During calibration both gates sit on INN (VREF). The always-on gate on the INN side gives both
* gates the same series resistance and junction load.
xmuxpn INP CALB gatep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, passes the low end of the input range
xmuxpp INP CAL gatep VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ carries 1.0 to 1.4 V, small junction on the filter output
xmuxrn INN CAL gatep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ same as the input switch
xmuxrp INN CALB gatep VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmuxnn INN VDD gaten VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ always on, matches the INP path
xmuxnp INN VSS gaten VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT PAIR
* Each side is four 2.5 um units, drawn as a cross-coupled quad.
xm1a OUTN gatep tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 10/0.5 in all, moderate inversion at 6 uA, gm/Id near 21, 5 um2 for matching
xm1b OUTN gatep tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1c OUTN gatep tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1d OUTN gatep tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2a OUTP gaten tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2b OUTP gaten tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2c OUTP gaten tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2d OUTP gaten tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* LOADS
* Each load is four interdigitated strips in series, 66 kohm with their heads.
xrlp1 loadtop loadp1 VSS sky130_fd_pr__res_high_po w=0.69 l=34.6   $ gain 8 with the pair's gm
xrlp2 loadp1 loadp2 VSS sky130_fd_pr__res_high_po w=0.69 l=34.6
xrlp3 loadp2 loadp3 VSS sky130_fd_pr__res_high_po w=0.69 l=34.6
xrlp4 loadp3 OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=34.6
xrln1 loadtop loadn1 VSS sky130_fd_pr__res_high_po w=0.69 l=34.6
xrln2 loadn1 loadn2 VSS sky130_fd_pr__res_high_po w=0.69 l=34.6
xrln3 loadn2 loadn3 VSS sky130_fd_pr__res_high_po w=0.69 l=34.6
xrln4 loadn3 OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=34.6

* POWER DOWN
* The tail stops with IPRE, but the DAC units would still draw their current through the loads
* while the DAC's gate line holds its level. One switch feeds both loads, so its drop is common mode.
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter for ENB
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsupply loadtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ a few mV at the tail and DAC current, long enough to leak only tens of pA at ff_hot

* TAIL
* Twelve unit devices repeated so each draws its own mismatch, 1 uA each.
xmref IPRE IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode for IPRE, long for output resistance
xmt1 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt11 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt12 tail IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends elmcal_preamp
