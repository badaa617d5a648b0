lepcurve vref: settled VREF after a supply ramp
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
Vnominal nominal_level 0 {0.3*(1+full_range)}

* a ramp and not an op run: some mismatch samples only reach the running state
* through ngspice's transient fallback
.save v(VREF) v(nominal_level) i(Vsupply)
.control
tran 0.2u 150u 0 0.1u
let last = length(time)-1
let idd_ua = -i(Vsupply)[last]*1e6
if idd_ua > 1
  let vref_v = v(VREF)[last]
  let vref_error_pct = (vref_v/v(nominal_level)[last]-1)*100
  echo "vref_v = $&vref_v"
  echo "vref_error_pct = $&vref_error_pct"
  echo "idd_ua = $&idd_ua"
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
