* lepcurve: power-down shifter, core, range mux, filter and output buffer

.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Xshift VDD VSS VDDD PD pd_h pd_n lshift
Xcore VDD VSS pbias_c tap_full tap_half pd_h pd_n core
Xmux VDD VSS RANGE tap_full tap_half vtap mux
Xfilter VDD VSS vtap vin pbias_c pd_h filter
Xbuffer VDD VSS vin VREF VREF pbias_c pd_h pd_n buffer

* wire loads between cells
Cw_vtap vtap VSS 20f
Cw_vin vin VSS 20f
Cw_vref VREF VSS 20f
Cw_pd_h pd_h VSS 20f
Cw_pd_n pd_n VSS 20f
.ends lepcurve
