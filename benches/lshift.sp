lshift: PD level shifter from VDDD to VDD, from a supply ramp

* supplies and input
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
* VDDD comes up at 60 us and is removed at 400 us and again at 600 us
Vcore core 0 pwl(0 0 60u 0 70u {vddd} 400u {vddd} 401u 0 450u 0 460u {vddd} 600u {vddd} 601u 0)
Rcore core VDDD 1
* in: power-down from 160 to 300 us and from 350 us. At 450 us it comes back
* with VDDD, so the cell enters power-down while VDDD rises.
Vin in_drive 0 pwl(0 0 160u 0 160.01u {vddd} 300u {vddd} 300.01u 0 350u 0 350.01u {vddd} 400u {vddd} 401u 0
+ 450u 0 460u {vddd} 600u {vddd} 601u 0)
Rin in_drive in 1k

Xdut VDD 0 VDDD in out out_n lshift
Cout out 0 0.5p
Cout_n out_n 0 0.5p

* levels for the control block
Vlevel level 0 {vdd}
Vlogic logic 0 {vddd}

.save v(in) v(out) v(out_n) v(level) v(logic) i(Vsupply) i(Vcore) i(Vin)
.control
tran 20n 700u 0 0.1u
let half = v(level)[0]/2
let in_half = v(logic)[0]/2

* after the ramp, VDDD still at 0
meas tran ramp_out_v find v(out) at=55u
meas tran ramp_out_n_v find v(out_n) at=55u

* settled currents, running and powered down
meas tran vdd_run avg i(Vsupply) from=110u to=160u
meas tran vdd_pd avg i(Vsupply) from=250u to=300u
meas tran vddd_run avg i(Vcore) from=110u to=160u
meas tran vddd_pd avg i(Vcore) from=250u to=300u
meas tran in_run avg i(Vin) from=110u to=160u
meas tran in_pd avg i(Vin) from=250u to=300u
let vdd_run_current_na = -vdd_run*1e9
let vdd_pd_current_na = -vdd_pd*1e9
* the logic that drives in draws its current from VDDD too
let vddd_current_na = max(abs(vddd_run + in_run), abs(vddd_pd + in_pd))*1e9
echo "vdd_run_current_na = $&vdd_run_current_na"
echo "vdd_pd_current_na = $&vdd_pd_current_na"
echo "vddd_current_na = $&vddd_current_na"

* delays, in at VDDD/2 to out at VDD/2
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(in) val=$&in_half rise=1 td=150u targ v(out) val=$&half rise=1 td=150u
meas tran fall_delay trig v(in) val=$&in_half fall=1 td=290u targ v(out) val=$&half fall=1 td=290u
if rise_delay gt 0
  let rise_delay_us = rise_delay*1e6
  echo "rise_delay_us = $&rise_delay_us"
else
  echo "out never rose after in"
end
if fall_delay gt 0
  let fall_delay_us = fall_delay*1e6
  echo "fall_delay_us = $&fall_delay_us"
else
  echo "out never fell after in"
end

* VDDD removed with in high, from the start of each falling edge. A crossing
* later than 50 us belongs to the next cycle and does not count.
let release_us = 0
let found = 0
foreach start 400u 600u
  let out_low = -1
  let out_n_high = -1
  meas tran out_low when v(out)=$&half fall=1 td=$start
  meas tran out_n_high when v(out_n)=$&half rise=1 td=$start
  let took = max(out_low, out_n_high) - $start
  if (out_low gt 0) and (out_n_high gt 0) and (took lt 50u)
    let release_us = max(release_us, took*1e6)
    let found = found + 1
  else
    echo "out not low within 50 us of VDDD falling at $start"
  end
end
if found eq 2
  let vddd_off_release_us = release_us
  echo "vddd_off_release_us = $&vddd_off_release_us"
end
meas tran released_out_v find v(out) at=699u
.endc
.end
