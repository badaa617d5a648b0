Loop gain and phase margin of the VREF buffer in the whole circuit


* supply and range pin
Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vrange range_drive 0 {full_range*vdd}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 {vddd}
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k

* blocks
Xshift VDD 0 VDDD PD pd_h pd_n lshift
Xcore VDD 0 pbias_c tap_full tap_half pd_h pd_n core
Xmux VDD 0 RANGE tap_full tap_half vtap mux
Xfilter VDD 0 vtap vin pbias_c pd_h filter
Xbuffer VDD 0 vin vfb VREF pbias_c pd_h pd_n buffer

* The loop is opened at the feedback input. vfb is a MOS gate, so the series
* source injects into an infinite impedance and the voltage ratio is exact.
Vprobe vfb VREF dc 0 ac 1

* load, and the wire loads that lepcurve puts between its blocks (core
* carries its own on pbias_c and the taps)
Cload VREF 0 {cload}
Cwire_vin vin 0 20f
Cwire_vref VREF 0 20f
Cwire_pd_h pd_h 0 20f
Cwire_pd_n pd_n 0 20f

.control
save v(VREF) v(vfb) v(tap_full) i(Vsupply)

* core running
* The op comes from a 100 us transient with the supplies ramped over 10 us,
* because a plain op at 1.7 V fails on the extracted core or finds a state
* that no ramp reaches.
optran 0 0 0 100n 100u 10u
op
let supply_ua = -i(Vsupply)*1e6
let tap_v = v(tap_full)
echo "supply_ua = $&supply_ua"
echo "tap_full_v = $&tap_v"
let running = (supply_ua gt 5) and (tap_v gt 0.15)

* Without core current the buffer has no bias and the loop gain means nothing,
* so no figure is printed and the row fails.
if running
  ac dec 40 1 100meg
  let loop = -v(VREF)/v(vfb)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let phase_ugf = 1000
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  meas ac gain_10k_db find loop_db at=10k

  * A loop that starts near 180 degrees feeds back positively, and its
  * margin read the usual way would look healthy.
  let negative_feedback = abs(loop_phase[0]) lt 45
  if (phase_ugf lt 999) and negative_feedback
    let pm = 180 + phase_ugf
    echo "pm_deg = $&pm"
  else
    echo "no unity-gain crossing with negative feedback, no phase margin"
  end
else
  echo "core carries no current at the operating point, no loop gain measured"
end
.endc

.end
