lshift_slow: PD level shifter, VDDD removed slowly while PD is high

* A regulator that turns VDDD off may take far longer than the 1 us edge of the
* lshift and modes benches. PD is tied to VDDD, so it falls with it. VDDD falls
* over 100 us from 200 us, comes back at 500 us, and falls over 2 ms from 700 us.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Vcore core 0 pwl(0 0 20u 0 30u {vddd} 200u {vddd} 300u 0 500u 0 510u {vddd} 700u {vddd} 2700u 0)
Rcore core VDDD 1
Xdut VDD 0 VDDD VDDD out out_n lshift
Cout out 0 0.5p
Cout_n out_n 0 0.5p

Vlevel level 0 {vdd}
.save v(out) v(out_n) v(VDDD) v(level)
.control
tran 0.2u 3000u 0 1u
let half = v(level)[0]/2
meas tran pd_out_v find v(out) at=190u
* the VDDD level at which out falls through VDD/2, for each fall
foreach start 200u 700u
  let t_low = -1
  meas tran t_low when v(out)=$&half fall=1 td=$start
  if t_low gt 0
    meas tran vddd_at_release find v(VDDD) at=$&t_low
    echo "release at VDDD = $&vddd_at_release V, fall from $start"
  else
    echo "out never fell after VDDD started to fall at $start"
  end
end
meas tran released_out_v find v(out) at=2990u
.endc
.end
