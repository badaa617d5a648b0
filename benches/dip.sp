lepcurve dip: recovery after the supply dips to 1.0 V
.include spice/lepcurve.spice

Vsupply supply 0 pwl(0 0 10u {vdd} 200u {vdd} 210u 1.0 260u 1.0 270u {vdd})
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd})
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p
Vnominal nominal_level 0 {0.3*(1+full_range)}

.save v(VREF) v(nominal_level) i(Vsupply) v(xdut.xcore.xctat_vr2) v(xdut.xcore.xstartup_sg)
.control
tran 0.2u 700u
meas tran vref_v find v(VREF) at=690u
meas tran vr2_v find v(xdut.xcore.xctat_vr2) at=690u
meas tran injector_gate_v find v(xdut.xcore.xstartup_sg) at=690u
meas tran idd_avg avg i(Vsupply) from=680u to=690u
let vref_error_pct = (vref_v/v(nominal_level)[0]-1)*100
let idd_ua = -idd_avg*1e6
echo "vref_error_pct = $&vref_error_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
