lepcurve modes: power-down through the supply ramp, a short pulse, a range change and VDDD removed
.include spice/lepcurve.spice

* PD is held high through the ramp and released at 60 us, pulsed for 1 us at
* 200 us, raised at 350 us while RANGE moves to the row's range, released at
* 400 us, raised again at 550 us, and at 600 us VDDD is removed with PD still
* high, so PD falls with it.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Brange range_drive 0 v=v(supply)*v(range_level)
Vrange_level range_level 0 pwl(0 {1-full_range} 360u {1-full_range} 370u {full_range})
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd} 600u {vddd} 601u 0)
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 pwl(0 0 10u {vddd} 60u {vddd} 60.01u 0 200u 0 200.01u {vddd} 201u {vddd} 201.01u 0
+ 350u 0 350.01u {vddd} 400u {vddd} 400.01u 0 550u 0 550.01u {vddd} 600u {vddd} 601u 0)
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

.save v(pd_drive) v(VREF)
.control
tran 0.1u 750u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata transient.data v(pd_drive) v(VREF)
.endc
.end
