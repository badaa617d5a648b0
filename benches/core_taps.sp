lepcurve core_taps: the core alone, its taps against 0.3 V and 0.6 V

* the supply ramps up in 10 us through 1 ohm
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Xdut VDD 0 pbias_c tap_full tap_half pd_h pd_n core

* running: the power-down shifter's outputs at their levels
Rpd_h pd_h 0 1k
Rpd_n pd_n VDD 1k

* the mux's switches on the taps
Ctap_full tap_full 0 5f
Ctap_half tap_half 0 5f
* the buffer's copy device on pbias_c, with its diode load
XMload nload pbias_c VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMdiode nload nload 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.save v(tap_full) v(tap_half) i(Vsupply)
.control
tran 0.2u 150u 0 0.1u
let last = length(time)-1
let idd_ua = -i(Vsupply)[last]*1e6
if idd_ua > 1
  let half_v = v(tap_half)[last]
  let full_v = v(tap_full)[last]
  let half_error_pct = (half_v/0.3-1)*100
  let full_error_pct = (full_v/0.6-1)*100
  let tap_error_pct = half_error_pct
  if abs(full_error_pct) > abs(half_error_pct)
    let tap_error_pct = full_error_pct
  end
  echo "tap_half_v = $&half_v"
  echo "tap_full_v = $&full_v"
  echo "tap_error_pct = $&tap_error_pct"
  echo "idd_ua = $&idd_ua"
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
