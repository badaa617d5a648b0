lepcurve supply_swing: VREF through a supply fall from 3.6 V to 1.7 V in 1 us and back
.include spice/lepcurve.spice

Vsupply supply 0 pwl(0 0 10u 3.6 150u 3.6 151u 1.7 250u 1.7 251u 3.6)
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd})
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

.save v(supply) v(VREF) v(xdut.tap_full)
.control
tran 0.1u 350u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata transient.data v(supply) v(VREF) v(xdut.tap_full)
.endc
.end
