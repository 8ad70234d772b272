.subckt elmcal_core VDD VSS INP INN STROBE CAL CALB T0 T1 T2 T3 T4 T5 OUT STROBEB
xbias VDD VSS ipre idac elmcal_bias
xpreamp VDD VSS INP INN CAL CALB outp outn ipre elmcal_preamp
xtrimdac VDD VSS T0 T1 T2 T3 T4 T5 CAL outp outn idac elmcal_trimdac
xlatch VDD VSS outp outn STROBE OUT outb STROBEB ipre elmcal_latch

* WIRE LOADS
cwoutb outb VSS 2f
cwipre ipre VSS 5f
cwidac idac VSS 5f
.ends elmcal_core
