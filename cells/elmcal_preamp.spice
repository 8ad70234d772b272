.subckt elmcal_preamp VDD VSS INP INN CAL CALB OUTP OUTN IPRE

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
xm1 OUTN gatep tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ moderate inversion at 6 uA, gm/Id near 21, 5 um2 for matching
xm2 OUTP gaten tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOADS
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=133   $ 64 kohm, gain 8 with the pair's gm
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=133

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

* WIRE LOADS
cwgp gatep VSS 2f
cwgn gaten VSS 2f
cwop OUTP VSS 5f
cwon OUTN VSS 5f
cwtail tail VSS 3f

.ends elmcal_preamp
