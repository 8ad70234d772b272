.subckt elmcal_core VDD VSS INP INN STROBE CAL CALB T0 T1 T2 T3 T4 T5 OUT STROBEB EN DACEN HA HB HC
xbias VDD VSS ipre idac EN elmcal_bias
xpreamp VDD VSS INP INN CAL CALB outp outn ipre EN elmcal_preamp
xtrimdac VDD VSS T0 T1 T2 T3 T4 T5 CAL outp outn idac DACEN OUT HA HB HC elmcal_trimdac
xlatch VDD VSS outp outn STROBE OUT outb STROBEB ipre EN elmcal_latch

* WIRE LOADS
cwoutb outb VSS 2f
cwipre ipre VSS 5f
cwidac idac VSS 5f
.ends elmcal_core
