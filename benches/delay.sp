elmcal strobe to output delay at an overdrive of 10 mV, or of {overdrive}
* A DC sweep finds the preamp's threshold at code 32, then the input alternates by the overdrive
* either side of it on each strobe. Strobe k rises at 50 ns + k x 100 ns, the input changes at
* the falling edges.

.param vcm=1.0
.param overdrive=10m

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k
vthreshold base vref_src dc 0
vstimulus drive base dc 0 pulse({-overdrive} {overdrive} 0 1n 1n 99n 200n)
rin drive inp 10k

vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rstrobe strobe_src strobe 100

vcal cal 0 0
vcalb calb 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

xbias vdd 0 ipre idac vdd elmcal_bias
xpreamp vdd 0 inp vref cal calb outp outn ipre vdd elmcal_preamp
xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac vdd 0 0 0 0 elmcal_trimdac
xlatch vdd 0 outp outn strobe out outb strobeb ipre vdd elmcal_latch
cout out 0 20f
cstrobeb strobeb 0 5f

.control
* threshold at code 32, with the latch idle, interpolated between 2 mV steps of a nearly
* straight line (0.03 uV from 0.5 mV steps at ss_cold, at half the CPU time)
dc vthreshold -40m 40m 2m
let difference = v(outp) - v(outn)
meas dc threshold when difference=0 cross=1
set threshold = "$&threshold"
alter vthreshold dc=$threshold

save v(strobe) v(out) v(vdd)
tran 0.1n 900n
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran rise1 trig v(strobe) val=$&half rise=1 td=400n targ v(out) val=$&half rise=1 td=400n
meas tran fall1 trig v(strobe) val=$&half rise=1 td=500n targ v(out) val=$&half fall=1 td=500n
meas tran rise2 trig v(strobe) val=$&half rise=1 td=600n targ v(out) val=$&half rise=1 td=600n
meas tran fall2 trig v(strobe) val=$&half rise=1 td=700n targ v(out) val=$&half fall=1 td=700n
let worst = max(max(rise1, fall1), max(rise2, fall2))*1e9
echo "tpd_ns = $&worst"
.endc
.end
