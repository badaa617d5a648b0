* Stand-in for lepcurve whose VREF noise is that of three resistors in series
* to VSS, the middle one wrapped as rhigh. With the bench's 10 pF load the
* output is white noise of their sum behind one pole.
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Rtop VREF mid {r_top}
Xmid mid low VSS rhigh
Rbottom low VSS {r_bottom}
Rload VDD VSS {330k/on}
.ends lepcurve

.subckt rhigh 1 2 bn
R1 1 2 {r_mid}
.ends rhigh
