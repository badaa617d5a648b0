lepcurve function: whole circuit from a supply ramp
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

* nominal as a node, since .control cannot read .param
Vnominal nominal_level 0 {0.3*(1+full_range)}

.save v(VREF) v(nominal_level) i(Vsupply)
.control
tran 0.2u 300u 0 0.1u
let last = length(time)-1
let nominal = v(nominal_level)[last]
let vref_v = v(VREF)[last]
let idd_ua = -i(Vsupply)[last]*1e6
* a core stuck at zero current draws well under 1 uA
if idd_ua > 1
  let vref_error_pct = (vref_v/nominal-1)*100
  echo "vref_v = $&vref_v"
  echo "vref_error_pct = $&vref_error_pct"
  echo "idd_ua = $&idd_ua"
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
