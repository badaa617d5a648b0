lepcurve ramp_slow: start-up from a 1 ms supply ramp
.include spice/lepcurve.spice

Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 1m {vddd})
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p
Vnominal nominal_level 0 {0.3*(1+full_range)}

.save v(VREF) v(nominal_level) i(Vsupply) v(xdut.xcore.xctat_vr2) v(xdut.xcore.xstartup_sg)
.control
tran 1u 1.5m
meas tran vref_v find v(VREF) at=1.4m
meas tran vr2_v find v(xdut.xcore.xctat_vr2) at=1.4m
meas tran injector_gate_v find v(xdut.xcore.xstartup_sg) at=1.4m
meas tran idd_avg avg i(Vsupply) from=1.39m to=1.4m
let vref_error_pct = (vref_v/v(nominal_level)[0]-1)*100
let idd_ua = -idd_avg*1e6
echo "vref_error_pct = $&vref_error_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
