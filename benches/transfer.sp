elmcal trim transfer, the input-referred threshold at every code with CAL low
* The nulling loop of the trim bench drives INP until the preamp outputs are equal, with the
* latch idle as the load. Printed as threshold_CODE in mV, for the datasheet.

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
vt5 t5 0 0
vstrobe strobe 0 0

xbias vdd 0 ipre idac vdd elmcal_bias
xpreamp vdd 0 inp vref cal calb outp outn ipre vdd elmcal_preamp
xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac vdd 0 0 0 0 elmcal_trimdac
xlatch vdd 0 outp outn strobe out outb strobeb ipre vdd elmcal_latch
cout out 0 20f

.control
set vdd_level = "$&@vdd[dc]"
let code = 0
while code lt 64
  set code = "$&code"
  let position = 0
  foreach source vt0 vt1 vt2 vt3 vt4 vt5
    let level_bit = floor($code/2^position) - 2*floor($code/2^(position + 1))
    if level_bit gt 0.5
      alter $source dc=$vdd_level
    else
      alter $source dc=0
    end
    let position = position + 1
  end
  op
  let threshold = (v(inp) - v(vref))*1000
  echo "threshold_$code = $&threshold"
  let code = $code + 1
end
.endc
.end
