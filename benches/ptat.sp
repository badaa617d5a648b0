lepcurve ptat: V(R1) against vT ln 8
.include spice/lepcurve.spice

Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vrange range_drive 0 {vdd}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 {vddd}
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

* k/q times T times ln 8, as a node at the run's temperature
Bexpected expected 0 v=8.617333262e-5*(temper+273.15)*ln(8)

.control
* The op comes from a 100 us transient with the supplies ramped over 10 us,
* because a plain op at 1.7 V fails on the extracted core or finds a state
* that no ramp reaches.
optran 0 0 0 100n 100u 10u
op
let idd_ua = -i(Vsupply)*1e6
if idd_ua > 1
  let vr1_mv = v(xdut.xcore.xptat_s2)*1e3
  let vr1_error_pct = (v(xdut.xcore.xptat_s2)/v(expected)-1)*100
  echo "vr1_mv = $&vr1_mv"
  echo "vr1_error_pct = $&vr1_error_pct"
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
