lepcurve tc: box-method TC from -40 to 125 C
.include spice/lepcurve.spice

Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vrange range_drive 0 {full_range*vdd}
Rrange range_drive RANGE 1k
Xdut VDD 0 RANGE VREF lepcurve
Cload VREF 0 10p

.control
op
dc temp -40 125 5
set sweep = $curplot

* 27 C is off the 5 C grid, so a one-point sweep after the main one gives it.
* Its values come back to the sweep's plot as variables, at 6 digits.
dc temp 27 27 1
let points_27 = length(v(VREF))
let idd_27_ua = -i(Vsupply)*1e6
let vref_27 = v(VREF)
set points_27 = "$&points_27"
set idd_27_ua = "$&idd_27_ua"
set v27 = "$&vref_27"
setplot $sweep
let idd = -i(Vsupply)
let idd_min_ua = vecmin(idd)*1e6
let v27 = $v27

* the sweep is only valid where the core carries current at every point
if idd_min_ua > 1 and $idd_27_ua > 1 and $points_27 = 1
  let vmax = vecmax(v(VREF))
  let vmin = vecmin(v(VREF))
  let tc_ppm = (vmax-vmin)/v27/165*1e6
  let offset = v(VREF)-v(xdut.vin)
  let offset_drift_mv = (vecmax(offset)-vecmin(offset))*1e3
  let vref_m40 = v(VREF)[0]
  let vref_125 = v(VREF)[33]
  echo "tc_ppm = $&tc_ppm"
  echo "vref_27c_v = $&v27"
  echo "vref_m40_v = $&vref_m40"
  echo "vref_125_v = $&vref_125"
  echo "offset_drift_mv = $&offset_drift_mv"
else
  echo "core current missing in the sweep: lowest $&idd_min_ua uA"
end
.endc
.end
