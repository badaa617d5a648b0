lepcurve powerdown: PD raised while running, held, and released
.include spice/lepcurve.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd})
Rdigital digital_supply VDDD 1
* the chip's logic drives PD with 10 ns edges
Vpd pd_drive 0 pwl(0 0 150u 0 150.01u {vddd} 300u {vddd} 300.01u 0)
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

.save v(pd_drive) v(VREF) i(Vsupply) i(Vdigital)
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 450u 0 0.1u
wrdata transient.data v(pd_drive) v(VREF) i(Vsupply) i(Vdigital)

* the leakage at 27 C, entered the same way and cut before PD falls
option temp=27
tran 0.1u 250u 0 0.1u
wrdata leakage.data v(pd_drive) v(VREF) i(Vsupply) i(Vdigital)
.endc
.end
