elmcal hysteresis curve, OUT against a triangle at the preamp input at setting {hyst}
* The input rises from 30 mV below VREF to 30 mV above it in 1 mV steps, one a strobe (strobes 0
* to 60), then falls back (strobes 61 to 120). Strobe k rises at 50 ns + k x 100 ns and its input
* changes at the falling edge before it. The code is 100000 with CAL low and OUT steers the
* hysteresis, so the curve sits on the untrimmed offset.

.param vcm=1.2
.param hyst=3

vdd vdd 0 {vdd}
vref vref 0 {vcm}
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

* SETTING
vha ha 0 {vdd*min(max(hyst, 0), 1)}
vhb hb 0 {vdd*min(max(hyst - 1, 0), 1)}
vhc hc 0 {vdd*min(max(hyst - 2, 0), 1)}

* TRIANGLE
.func triangle(k) = k <= 60 ? -30m + 1m*k : 30m - 1m*(k - 60)
bin in_src 0 v = {vcm} + triangle(min(floor(time/100n), 120))
rin in_src inp 10k
cin inp 0 0.9p

xbias vdd 0 ipre idac vdd elmcal_bias
xpreamp vdd 0 inp vref cal calb outp outn ipre vdd elmcal_preamp
xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac vdd out ha hb hc elmcal_trimdac
xlatch vdd 0 outp outn strobe out outb strobeb ipre vdd elmcal_latch
cout out 0 20f

.control
save v(vdd) v(out)
tran 10n 12.1u
meas tran supply find v(vdd) at=1n
let half = supply/2
let rising = -1
let falling = -1
let k = 0
while k le 120
  let ts = 50n + k*100n + 40n
  meas tran level find v(out) at=$&ts
  let high = level gt half
  echo "out_$&k = $&high"
  if (k le 60) & high & (rising lt 0)
    let rising = k
  end
  if (k gt 60) & (high lt 1) & (falling lt 0)
    let falling = k
  end
  let k = k + 1
end
if (rising gt 0) & (falling gt 60)
  let upper = -30 + rising - 0.5
  let lower = 30 - (falling - 60) + 0.5
  echo "upper_mv = $&upper"
  echo "lower_mv = $&lower"
else
  echo "error: OUT did not change on both slopes of the triangle"
end
.endc
.end
