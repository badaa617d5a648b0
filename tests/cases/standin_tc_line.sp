* Stand-in for lepcurve with a known VREF against temperature and supply.
* slope_ppm sets a linear TC, bow sets a parabola with its vertex at t_vertex,
* line_pct sets a linear supply dependence from 1.7 V, hot_off cuts the supply
* current above 100 C, level scales VREF. ramp_shift moves VREF by that many volts
* per volt that a 1 ms low-pass of VDD lags behind, so a 150 us ramp and a DC
* sweep disagree. V(R1) sits at 54 mV plus r1_pct per volt.
.subckt core_standin VDD
* flat, with the net name that the extracted core gives xptat/s2
Bs2 xptat_s2 0 v=0.054*(1+r1_pct*0.01*(v(VDD)-1.7))
.ends core_standin
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Bvref VREF VSS v=level*0.6*(1+slope_ppm*1e-6*(temper-27)+line_pct*0.01*(v(VDD)-1.7))+bow*(temper-t_vertex)^2+ramp_shift*(v(VDD)-v(slow))
Rslow VDD slow 1meg
Cslow slow VSS 1n
Rload VDD VSS 330k
Bcut VDD VSS i=(temper > 100 ? -hot_off*v(VDD)/330k : 0)
Rvin vin VREF 1
Xcore VDD core_standin
.ends lepcurve
