lepcurve psrr: supply rejection at the buffer output
.include spice/lepcurve.spice

Vsupply supply 0 dc {vdd} ac 1
Rsupply supply VDD 1
Erange range_drive 0 supply 0 {full_range}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 {vddd}
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

.control
* The op comes from a 100 us transient with the supplies ramped over 10 us,
* because a plain op at 1.7 V fails on the extracted core or finds a state
* that no ramp reaches.
optran 0 0 0 100n 100u 10u
op
let idd_ua = -i(Vsupply)*1e6
if idd_ua > 1
  ac dec 20 10 10meg
  meas ac gain_10k find vdb(VREF) at=10k
  let psrr_10k_db = -gain_10k
  meas ac gain_10k_tap find vdb(xdut.tap_full) at=10k
  let psrr_tap_10k_db = -gain_10k_tap
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_tap_full_10k_db = $&psrr_tap_10k_db"

  * worst rejection over the sweep
  let gain_db = vdb(VREF)
  let hertz = real(frequency)
  let worst = 0
  let point = 1
  while point < length(gain_db)
    if gain_db[point] > gain_db[worst]
      let worst = point
    end
    let point = point + 1
  end
  let psrr_worst_db = -gain_db[worst]
  let psrr_worst_hz = hertz[worst]
  echo "psrr_worst_db = $&psrr_worst_db"
  echo "psrr_worst_hz = $&psrr_worst_hz"

  * the curve, into the run folder for the datasheet
  let psrr_db = -gain_db
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_curve.data psrr_db
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
