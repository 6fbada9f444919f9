* Comparator core

.subckt comparator inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vbn vref cmp cmpb vdda vss
xpreamp inp inn outp outn vbp vdda vss preamp
xtrim outp outn trim4 trim3 trim2 trim1 trim0 vbn vref vdda vss trimdac
xlatch outp outn latch cmp cmpb vdda vss latch

* wiring between preamp, trim DAC and latch
xwire_p outp vss cparasitic c=5f
xwire_n outn vss cparasitic c=5f
.ends comparator
