lepcurve idd: settled supply current from a transient
.include spice/lepcurve.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Vrange range_drive 0 pwl(0 0 10u {full_range*vdd})
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd})
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

.save v(VREF) i(Vsupply)
.control
tran 0.2u 300u 0 0.1u
meas tran idd_avg avg i(Vsupply) from=250u to=300u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* the same ramp at 125 C, for the budget's hot end
option temp=125
tran 0.2u 300u 0 0.1u
meas tran idd_hot_avg avg i(Vsupply) from=250u to=300u
let idd_125c_ua = -idd_hot_avg*1e6
echo "idd_125c_ua = $&idd_125c_ua"
.endc
.end
