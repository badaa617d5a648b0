* Stand-in for lepcurve for the load-step bench. VREF is 0.6 V times level
* behind rout, plus a kick after each load edge of the bench (kick1 to kick4,
* decaying with tau1 to tau4) and a slow drift in V/s.
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Bvref inner VSS v=0.6*level+drift*time
+ -kick1*(time > 300u ? exp(-(time-300u)/tau1) : 0)
+ +kick2*(time > 302u ? exp(-(time-302u)/tau2) : 0)
+ +kick3*(time > 400u ? exp(-(time-400u)/tau3) : 0)
+ -kick4*(time > 402u ? exp(-(time-402u)/tau4) : 0)
Rout inner VREF {rout}
Rload VDD VSS {330k/on}
.ends lepcurve
