lepcurve line: VREF against supply from 1.7 to 3.6 V
.include spice/lepcurve.spice

Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 {vddd}
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p
Vnominal nominal_level 0 {0.3*(1+full_range)}

.control
* Down from 3.6 V, each point from the last: a plain op at 1.7 V fails on the
* extracted core or lands on a state that no ramp reaches.
dc Vsupply 3.6 1.7 -0.05
let nominal = v(nominal_level)[0]
let idd_min_ua = vecmin(-i(Vsupply))*1e6
if idd_min_ua > 1
  let last = length(v(VREF))-1
  let line_pct_per_v = (vecmax(v(VREF))-vecmin(v(VREF)))/nominal/1.9*100
  let vr1 = v(xdut.xcore.xptat_s2)
  let vr1_change_pct = abs(vr1[last]/vr1[0]-1)*100
  let vref_1v7 = v(VREF)[last]
  let vref_3v6 = v(VREF)[0]
  echo "line_pct_per_v = $&line_pct_per_v"
  echo "vref_1v7_v = $&vref_1v7"
  echo "vref_3v6_v = $&vref_3v6"
  echo "vr1_change_pct = $&vr1_change_pct"

  * the curve, into the run folder for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata line_curve.data v(VREF)
else
  echo "core current missing in the sweep: lowest $&idd_min_ua uA"
end
.endc
.end
