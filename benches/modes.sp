lepcurve modes: power-down through the supply ramp, a short pulse, a range change and VDDD removed
.include spice/lepcurve.spice

* PD is held high through the ramp and released at 100 us, pulsed for 1 us
* at 300 us, raised at 500 us while RANGE moves to the row's range, released
* at 600 us, raised again at 800 us, and at 850 us VDDD is removed with PD
* still high, so PD falls with it.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Brange range_drive 0 v=v(supply)*v(range_level)
Vrange_level range_level 0 pwl(0 {1-full_range} 550u {1-full_range} 560u {full_range})
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd} 850u {vddd} 851u 0)
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 pwl(0 0 10u {vddd} 100u {vddd} 100.01u 0 300u 0 300.01u {vddd} 301u {vddd} 301.01u 0
+ 500u 0 500.01u {vddd} 600u {vddd} 600.01u 0 800u 0 800.01u {vddd} 850u {vddd} 851u 0)
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

.save v(pd_drive) v(VREF)
.control
tran 0.1u 1050u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata transient.data v(pd_drive) v(VREF)
.endc
.end
