* Stand-ins for core, mux and buffer with a known two-pole loop gain:
* gain a0, poles at 100 Hz and 1 MHz, sign +1 for negative feedback.
.subckt core VDD VSS pbias_c tap_full tap_half pd_h pd_n
Vfull tap_full VSS 0.6
Vhalf tap_half VSS 0.3
Rload VDD VSS {330k/on}
Rpbias pbias_c VSS 1meg
.ends core
.subckt mux VDD VSS RANGE tap_full tap_half vin
Rsel tap_full vin 1
.ends mux
.subckt buffer VDD VSS vin vfb VREF pbias_c pd_h pd_n
Egain n1 VSS vin vfb {sign*1e4}
R1 n1 n2 1k
C1 n2 VSS 1.5915494e-6
Ebuf n3 VSS n2 VSS 1
R2 n3 n4 1k
C2 n4 VSS 1.5915494e-10
Eout VREF VSS n4 VSS 1
.ends buffer
.subckt lshift VDD VSS VDDD in out out_n
Rout out VSS 1meg
Rout_n out_n VDD 1meg
.ends lshift
.subckt filter VDD VSS vtap vin pbias_c pd_h
Rpass vtap vin 1
.ends filter
