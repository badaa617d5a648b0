* Stand-in for lepcurve with a known supply gain into VREF and tap_full.
* VREF takes supply_gain of VDD and range_gain of RANGE through one pole at
* pole_hz, tap_full takes tap_gain of VDD, on scales the supply current.
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Bsum sum VSS v=0.6+supply_gain*v(VDD)+range_gain*v(RANGE)
Rpole sum slow {1/(2*3.14159265358979*1n*pole_hz)}
Cpole slow VSS 1n
Bvref VREF VSS v=v(slow)
Btap tap_full VSS v=0.6+tap_gain*v(VDD)
Rload VDD VSS {330k/on}
.ends lepcurve
