lepcurve vref: VREF at the operating point
.include spice/core.spice
.include spice/lepcurve.spice

Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vrange range_drive 0 {full_range*vdd}
Rrange range_drive RANGE 1k
Xdut VDD 0 RANGE VREF lepcurve
Cload VREF 0 10p
Vnominal nominal_level 0 {0.3*(1+full_range)}

* start from the running state, never the zero-current one
.nodeset v(xdut.xcore.ngate)=0.45 v(xdut.xcore.pbias)={vdd-0.8} v(xdut.pbias_c)={vdd-0.8}

.control
op
let idd_ua = -i(Vsupply)*1e6
if idd_ua > 1
  let vref_v = v(VREF)
  let vref_error_pct = (vref_v/v(nominal_level)-1)*100
  echo "vref_v = $&vref_v"
  echo "vref_error_pct = $&vref_error_pct"
  echo "idd_ua = $&idd_ua"
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
