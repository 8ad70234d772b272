.subckt elmcal_core VDD VSS INP INN STROBE CAL CALB T0 T1 T2 T3 T4 T5 OUT STROBEB EN DACEN HA HB HC

* POWER-DOWN
* The bias and the preamp follow EN at once, so they have settled when the logic raises DACEN
* 10 strobes later. The DAC's hold switch and the latch follow DACEN, so OUT stays low until
* the DAC is back.
xbias VDD VSS ipre idac EN elmcal_bias
xpreamp VDD VSS INP INN CAL CALB outp outn ipre EN elmcal_preamp
xtrimdac VDD VSS T0 T1 T2 T3 T4 T5 CAL outp outn idac DACEN OUT HA HB HC elmcal_trimdac
xlatch VDD VSS outp outn STROBE OUT outb STROBEB ipre DACEN elmcal_latch

* WIRE LOADS
cwoutb outb VSS 2f
cwipre ipre VSS 5f
cwidac idac VSS 5f
.ends elmcal_core
