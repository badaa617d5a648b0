lepcurve supply_step: VREF through a 0.3 V supply step in 1 us and back
.include spice/lepcurve.spice

* The step stays inside 1.7 to 3.6 V: down from the corner's supply, or up
* from it where the corner sits at 1.7 V.
.param step = {vdd - 0.3 < 1.699 ? 0.3 : -0.3}
Vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 151u {vdd+step} 200u {vdd+step} 201u {vdd})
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
tran 0.1u 250u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata transient.data v(supply) v(VREF) v(xdut.tap_full)
.endc
.end
