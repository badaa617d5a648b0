lepcurve headroom: source-drain voltage of the ctat PMOS devices
.include spice/lepcurve.spice

Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vrange range_drive 0 {vdd}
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
  let vsd_feed = v(vdd)-v(xdut.xcore.xctat_f0)
  let vsd_feed_cas = v(xdut.xcore.xctat_f0)-v(xdut.xcore.xctat_vg)
  let vsd_replica = v(vdd)-v(xdut.xcore.xctat_f1)
  let vsd_replica_cas = v(xdut.xcore.xctat_f1)-v(xdut.xcore.xctat_nd)
  let vsd_pass = v(vdd)-v(xdut.xcore.xctat_xp)
  let vsd_pass_cas = v(xdut.xcore.xctat_xp)-v(xdut.xcore.xctat_vr2)
  let vsd_load = v(vdd)-v(xdut.pbias_c)
  let vsd = vector(7)
  let vsd[0] = vsd_feed
  let vsd[1] = vsd_feed_cas
  let vsd[2] = vsd_replica
  let vsd[3] = vsd_replica_cas
  let vsd[4] = vsd_pass
  let vsd[5] = vsd_pass_cas
  let vsd[6] = vsd_load
  let ctat_vsd_min = vecmin(vsd)
  print vsd
  echo "ctat_vsd_min_v = $&ctat_vsd_min"
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
