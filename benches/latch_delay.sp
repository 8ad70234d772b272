elmcal latch alone, strobe to OUT delay with 80 mV at its input
* 80 mV is 10 mV of overdrive times the preamp's gain of 8, fed through the preamp's 64 kohm
* loads. The sign alternates at every falling strobe edge, so strobe k rises at 50 ns + k x 100 ns
* on a positive input for even k. Both output edges are timed twice, after 400 ns, and the
* latch's own supply current is averaged over the same four strobes, and the highest level of
* the input stage's outputs is taken there too.

.param vcm={vdd - 0.4}
.param vdiff=80m

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vinp inp_src cm pulse({-vdiff/2} {vdiff/2} 0 1n 1n 99n 200n)
vinn inn_src cm pulse({vdiff/2} {-vdiff/2} 0 1n 1n 99n 200n)
rinp inp_src inp 64k
rinn inn_src inn 64k

vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100

* BIAS
* IPRE and IDAC each run into the diode that the preamp and the DAC give them.
.include cells/elmcal_bias.spice
xbias vdd 0 ipre idac vdd elmcal_bias
xipre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidaca idac idac idac_mid 0 sky130_fd_pr__nfet_01v8 w=8.5 l=20 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ the DAC's 17 reference units as one, in series as there
xidacb idac_mid idac 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=20 ad=2.465 as=2.465 pd=17.58 ps=17.58

* The latch has its own supply branch so that its current can be read apart from the bias.
vsense vdd vdd_latch 0
xlatch vdd_latch 0 inp inn strobe out outb strobeb ipre vdd_latch elmcal_latch
cout out 0 20f
coutb outb 0 2f
cstrobeb strobeb 0 5f

.control
save v(vdd) v(strobe) v(out) i(vsense) v(xlatch.stagep) v(xlatch.stagen)
tran 0.05n 900n
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran rise1 trig v(strobe) val=$&half rise=1 td=440n targ v(out) val=$&half rise=1 td=440n
meas tran fall1 trig v(strobe) val=$&half rise=1 td=540n targ v(out) val=$&half fall=1 td=540n
meas tran rise2 trig v(strobe) val=$&half rise=1 td=640n targ v(out) val=$&half rise=1 td=640n
meas tran fall2 trig v(strobe) val=$&half rise=1 td=740n targ v(out) val=$&half fall=1 td=740n
let worst = max(max(rise1, fall1), max(rise2, fall2))*1e9
echo "tpd_ns = $&worst"
meas tran idd avg i(vsense) from=400n to=800n
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"

* input stage outputs above the supply after the StrongARM's reset
meas tran peakp max v(xlatch.stagep) from=400n to=800n
meas tran peakn max v(xlatch.stagen) from=400n to=800n
let stage_over_vdd_v = max(peakp, peakn) - supply
echo "stage_over_vdd_v = $&stage_over_vdd_v"
.endc
.end
