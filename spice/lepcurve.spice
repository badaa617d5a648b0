* lepcurve: core, range mux and output buffer

.subckt lepcurve VDD VSS RANGE VREF
Xcore VDD VSS pbias_c tap_full tap_half core
Xmux VDD VSS RANGE tap_full tap_half vin mux
Xbuffer VDD VSS vin VREF VREF pbias_c buffer

* wire loads between cells
Cw_vin vin VSS 20f
Cw_vref VREF VSS 20f
.ends lepcurve
