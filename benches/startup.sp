lepcurve startup: settling of VREF after a 10 us supply ramp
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
tran 0.1u 400u 0 0.1u
let last = length(time)-1
let final = v(VREF)[last]
let idd_ua = -i(Vsupply)[last]*1e6
if idd_ua > 1
  let band = abs(v(VREF)-final)-0.01*final
  meas tran settled when band=0 fall=last
  let settle_us = (settled-10u)*1e6
  echo "settle_us = $&settle_us"
  echo "final_vref_v = $&final"
  * how far VREF rises above its final value on the way up
  let peak = vecmax(v(VREF))
  let overshoot_pct = (peak-final)/final*100
  echo "peak_vref_v = $&peak"
  echo "overshoot_pct = $&overshoot_pct"

  * the waveform, into the run folder for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata startup_curve.data v(VREF)
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
