elmcal trim DAC reach, input-referred, at codes 0, 32 and 63
* A nulling loop drives INP until the preamp outputs are equal, so the input then equals the
* threshold. The latch is the preamp's load, idle with STROBE low.

.param vcm=1.2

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

xbias vdd 0 ipre idac vdd elmcal_bias
xpreamp vdd 0 inp vref cal calb outp outn ipre vdd elmcal_preamp
xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac vdd 0 0 0 0 elmcal_trimdac
xlatch vdd 0 outp outn strobe out outb strobeb ipre vdd elmcal_latch
cout out 0 20f

.control
* each op opens a new plot, so results are kept as variables
op
let high = v(vdd)
let threshold = (v(inp) - v(vref))*1000
set high = "$&high"
set mid = "$&threshold"

alter vt5 dc=0
op
let threshold = (v(inp) - v(vref))*1000
set low = "$&threshold"

foreach source vt0 vt1 vt2 vt3 vt4 vt5
  alter $source dc=$high
end
op
let top = (v(inp) - v(vref))*1000
let mid = $mid
let low = $low

let span = (top - low)/2
let up = top - mid
let down = mid - low
let shorter = up
let longer = down
if down lt up
  let shorter = down
  let longer = up
end
echo "span_mv = $&span"
echo "span_min_mv = $&shorter"
echo "span_max_mv = $&longer"
.endc
.end
