* lepcurve core: PTAT and CTAT cells, output leg, start-up

.subckt core VDD VSS pbias_c tap_full tap_half
Xptat VDD VSS pbias pcas ngate ptat
Xctat VDD VSS pbias pcas pbias_c vg_tap ctat
Xoutleg VDD VSS pbias pcas pbias_c vg_tap tap_full tap_half outleg
Xstartup VDD VSS ngate pbias pcas pbias_c startup

.ends core
