* Stand-in for lepcurve whose supply gain into VREF is supply_gain times a
* parallel tank at tank_hz, fed through a resistor equal to the tank's own,
* so the gain is supply_gain/2 at tank_hz and falls off on either side.
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Bsum sum VSS v=supply_gain*v(VDD)
Rfeed sum tank 10k
Rtank tank VSS 10k
Ltank tank VSS {1/((2*3.14159265358979*tank_hz)**2*1n)}
Ctank tank VSS 1n
Bvref VREF VSS v=0.6+v(tank)
Btap tap_full VSS v=0.6+tap_gain*v(VDD)
Rload VDD VSS {330k/on}
.ends lepcurve
