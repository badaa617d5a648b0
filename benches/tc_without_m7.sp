lepcurve tc without M7: box-method TC of the extracted core with M7 removed
.include build/derived/without_m7_extracted.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
* VDDD keeps its level in the DC sweeps. As a plain pwl source its DC value
* would be 0 V, where the PD shifter's latch is held by leakage alone, and
* every point of the sweep then fails Newton, gmin and source stepping and
* falls back to ngspice's transient op, about a minute a point. So VDDD is up
* from the start of the ramp, as when the chip's core supply comes first.
Vdigital digital_supply 0 {vddd}
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve_without_m7
Cload VREF 0 10p
Vlevel supply_level 0 {vdd}
Bcorner corner_temp 0 v=temper

.control
* settled VREF after the supply ramp, at the run's temperature. At ss, -40 C
* and 1.7 V the tap still moves by 0.5% from 100 to 150 us, and the filter
* follows it with some 80 us, so the ramp runs for 300 us.
tran 0.2u 300u 0 0.1u
let last = length(time)-1
let vref_ramp = v(VREF)[last]
let idd_ramp_ua = -i(Vsupply)[last]*1e6
let vdd_value = v(supply_level)[0]
let temp_value = v(corner_temp)[0]
let steps = ceil((3.6-vdd_value)/0.2)
let step_v = (3.6-vdd_value)/max(steps, 1)
let inner = steps+1
set vref_ramp = "$&vref_ramp"
set idd_ramp_ua = "$&idd_ramp_ua"
set temp_value = "$&temp_value"
set vdd_value = "$&vdd_value"
set step_v = "$&step_v"
set steps = "$&steps"
set inner = "$&inner"

* An op solved from nothing can land on a point that no ramp reaches (1.5 mV
* off at ss, rhigh bcs, 1.7 V, -40 C), and at 1.7 V it often fails on the
* extracted core. So each temperature step starts at 3.6 V and walks the supply
* down to the run's value, every point from the last, away from 27 C both ways.
* Only the last point of each walk is kept.
if $steps > 0
  dc vsupply 3.6 $vdd_value -$step_v temp 27 -40 -6.7
else
  dc vsupply 3.6 3.6 0.1 temp 27 -40 -6.7
end
let keep = $inner*vector(11)+$steps
let cold = vector(11)
let cold_offset = vector(11)
let cold_idd = vector(11)
let k = 0
repeat 11
  let cold[k] = v(VREF)[keep[k]]
  let cold_offset[k] = v(VREF)[keep[k]]-v(xdut.vin)[keep[k]]
  let cold_idd[k] = -i(Vsupply)[keep[k]]*1e6
  let k = k+1
end
let cold_max = vecmax(cold)
let cold_min = vecmin(cold)
let cold_offset_max = vecmax(cold_offset)
let cold_offset_min = vecmin(cold_offset)
let cold_idd_min = vecmin(cold_idd)
let v27 = cold[0]
let vref_m40 = cold[10]
set cold_max = "$&cold_max"
set cold_min = "$&cold_min"
set cold_offset_max = "$&cold_offset_max"
set cold_offset_min = "$&cold_offset_min"
set cold_idd_min = "$&cold_idd_min"
set v27 = "$&v27"
set vref_m40 = "$&vref_m40"
set cold_plot = $curplot

if $steps > 0
  dc vsupply 3.6 $vdd_value -$step_v temp 27 125 7
else
  dc vsupply 3.6 3.6 0.1 temp 27 125 7
end
let keep = $inner*vector(15)+$steps
let hot = vector(15)
let hot_offset = vector(15)
let hot_idd = vector(15)
let k = 0
repeat 15
  let hot[k] = v(VREF)[keep[k]]
  let hot_offset[k] = v(VREF)[keep[k]]-v(xdut.vin)[keep[k]]
  let hot_idd[k] = -i(Vsupply)[keep[k]]*1e6
  let k = k+1
end
set hot_plot = $curplot

* the sweep's point at the run's temperature must agree with the ramp
let vref_sweep = $v27
if $temp_value < 0
  let vref_sweep = $vref_m40
end
if $temp_value > 100
  let vref_sweep = hot[14]
end
let start_error = abs(vref_sweep/$vref_ramp - 1)
let idd_min_ua = min($cold_idd_min, vecmin(hot_idd))

if (start_error < 1e-3) and (idd_min_ua > 1) and ($idd_ramp_ua > 1)
  let v27 = $v27
  let vmax = max($cold_max, vecmax(hot))
  let vmin = min($cold_min, vecmin(hot))
  let tc_ppm = (vmax-vmin)/v27/165*1e6
  let offset_drift_mv = (max($cold_offset_max, vecmax(hot_offset))-min($cold_offset_min, vecmin(hot_offset)))*1e3
  let vref_m40 = $vref_m40
  let vref_125 = hot[14]
  echo "tc_ppm = $&tc_ppm"
  echo "vref_27c_v = $&v27"
  echo "vref_m40_v = $&vref_m40"
  echo "vref_125_v = $&vref_125"
  echo "offset_drift_mv = $&offset_drift_mv"

  * the curve from -40 to 125 C, into the run folder for the datasheet
  setplot new
  let temperature = vector(25)
  let vref = vector(25)
  let cold_curve = {$cold_plot}.cold
  let hot_curve = {$hot_plot}.hot
  let k = 0
  repeat 11
    let temperature[k] = -40+6.7*k
    let vref[k] = cold_curve[10-k]
    let k = k+1
  end
  repeat 14
    let temperature[k] = 27+7*(k-10)
    let vref[k] = hot_curve[k-10]
    let k = k+1
  end
  setscale temperature
  set wr_singlescale
  set wr_vecnames
  wrdata tc_curve.data vref
else
  echo "no valid sweep: off the ramp by $&start_error, lowest core current $&idd_min_ua uA"
end
.endc
.end
