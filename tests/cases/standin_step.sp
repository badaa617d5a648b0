* Stand-in for lepcurve whose VREF settles exponentially after the 10 us ramp,
* from below (start=0) or from an overshoot (start=1.5), with time constant tau.
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Bvref VREF VSS v=(time < 10u ? 0 : 0.6*(1+(start-1)*exp(-(time-10u)/tau)))
Rload VDD VSS {330k/on}
.ends lepcurve
