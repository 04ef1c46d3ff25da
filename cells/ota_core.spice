* Gain-stage OTA core with trim DAC

.include gates.spice
.include ota.spice
.include trim_dac.spice

.subckt ota_core vdd vss inp inn outp outn c1 c2 cmfb cmctl t0 t1 t2 t3 t4 t5 half
+ vbn vcp vtail vbpref vcm iref

* amplifier with its CMFB, and the trim
xota vdd vss inp inn outp outn foldp foldn cmfb cmctl c1 c2 vcm vbpref vtail vbn vcp ota
xdac vdd vss foldp foldn iref t0 t1 t2 t3 t4 t5 half trim_dac

.ends ota_core
