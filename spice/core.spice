* lepcurve core: PTAT and CTAT cells, output leg, start-up

.subckt core VDD VSS pbias_c tap_full tap_half
Xptat VDD VSS pbias pcas ngate ptat
Xctat VDD VSS pbias pcas pbias_c vg_tap ctat
Xoutleg VDD VSS pbias pcas pbias_c vg_tap tap_full tap_half outleg
Xstartup VDD VSS ngate pbias pcas pbias_c startup

* wire loads between cells, estimated until the core is drawn
Cw_pbias pbias VSS 20f
Cw_pcas pcas VSS 20f
Cw_ngate ngate VSS 20f
Cw_pbias_c pbias_c VSS 20f
Cw_vg_tap vg_tap VSS 20f
Cw_tap_full tap_full VSS 20f
Cw_tap_half tap_half VSS 20f
.ends core
