* lepcurve core: PTAT and CTAT cells, output leg, start-up

.subckt core VDD VSS pbias_c tap_full tap_half pd_h pd_n
Xptat VDD VSS pbias pcas ngate pd_h pd_n ptat
Xctat VDD VSS pbias pcas pbias_c vg_tap pd_h pd_n ctat
Xoutleg VDD VSS pbias pcas pbias_c vg_tap tap_full tap_half outleg
Xstartup VDD VSS ngate pbias pcas pbias_c pd_h startup

.ends core
