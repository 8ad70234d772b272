elmcal hysteresis width and centre at setting {hyst}, input-referred, from the trim bench's nulling loop
* The loop drives INP until the preamp outputs are equal, with DEC forced high and then low at
* code 100000 and CAL low. The centre is measured against the same code with every group off.

.param vcm=1.2
.param hyst=3

vdd vdd 0 {vdd}
vref vref 0 {vcm}
.nodeset v(inp)={vcm}
enull inp vref outn outp 1000

vcal cal 0 0
vcalb calb 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vstrobe strobe 0 0

* SETTING
* HA from setting 1, HB from 2, HC at 3
vdec dec 0 {vdd}
vha ha 0 {vdd*min(max(hyst, 0), 1)}
vhb hb 0 {vdd*min(max(hyst - 1, 0), 1)}
vhc hc 0 {vdd*min(max(hyst - 2, 0), 1)}
vsetting setting 0 {hyst}

xbias vdd 0 ipre idac vdd elmcal_bias
xpreamp vdd 0 inp vref cal calb outp outn ipre vdd elmcal_preamp
xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac vdd dec ha hb hc elmcal_trimdac
xlatch vdd 0 outp outn strobe out outb strobeb ipre vdd elmcal_latch
cout out 0 20f

.control
* each op opens a new plot, so results are kept as variables
op
let threshold = (v(inp) - v(vref))*1000
let drop = (v(vdd) - v(outp))*1000
set after_high = "$&threshold"
set drop_high = "$&drop"
let setting = v(setting)
set setting = "$&setting"

alter vdec dc=0
op
let threshold = (v(inp) - v(vref))*1000
let drop = (v(vdd) - v(outp))*1000
set after_low = "$&threshold"
set drop_low = "$&drop"

foreach source vha vhb vhc
  alter $source dc=0
end
op
let off = (v(inp) - v(vref))*1000

let width = $after_low - $after_high
let centre = ($after_low + $after_high)/2 - off
let error = 0
if $setting gt 0.5
  let nominal = 10*2^($setting - 1)
  let error = 100*abs(width/nominal - 1)
end
let drop = $drop_high
if $drop_low gt $drop_high
  let drop = $drop_low
end
echo "width_mv = $&width"
echo "width_error_pct = $&error"
echo "centre_mv = $&centre"
echo "load_drop_mv = $&drop"
.endc
.end
