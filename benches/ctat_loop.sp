lepcurve ctat_loop: loop gain of the CTAT copy loop
.include build/derived/ctat_open.spice

Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vrange range_drive 0 {vdd}
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 {vddd}
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xshift VDD 0 VDDD PD pd_h pd_n lshift
Xcore VDD 0 pbias_c tap_full tap_half pd_h pd_n vr2 vfb core_open
Xmux VDD 0 RANGE tap_full tap_half vtap mux
Xfilter VDD 0 vtap vin pbias_c pd_h filter
Xbuffer VDD 0 vin VREF VREF pbias_c pd_h pd_n buffer
Cload VREF 0 10p
Cw_vin vin 0 20f

* vr2 is fed by a current source into R2, and vfb is the replica's gate, so
* neither side is low impedance: Middlebrook's voltage and current injections
* are both needed
Vinject vfb vr2 dc 0 ac 1
Iinject 0 vr2 dc 0 ac 0

.control
* The op comes from a 100 us transient with the supplies ramped over 10 us,
* as in the stability bench: a plain op at ss, -40 C, 3.6 V failed with ngspice's
* KLU solver and found the zero-current state with a tighter time-step control.
optran 0 0 0 100n 100u 10u
op
let idd_ua = -i(Vsupply)*1e6
if idd_ua > 1
  ac dec 20 10 100meg
  let tv = -v(vr2)/v(vfb)
  alter @Vinject[acmag]=0
  alter @Iinject[acmag]=1
  ac dec 20 10 100meg
  let load_current = -i(Vinject)
  let ratio = (1-load_current)/load_current
  let z = (ac1.tv+1)/(ratio+1)
  let loop = (ac1.tv-z)/(1+z)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let phase_ugf = 1000
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=10
  if (phase_ugf lt 999) and (abs(loop_phase[0]) lt 45)
    let pm = 180 + phase_ugf
    echo "pm_deg = $&pm"
  else
    echo "no unity-gain crossing with negative feedback, no phase margin"
  end
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
