lepcurve noise: output noise at VREF
.include spice/lepcurve.spice

* KLU breaks .noise
.options sparse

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
* because a plain op at 1.7 V fails on the extracted core. Its steps are
* 200 ns: with 100 ns the transient op stopped at tt in the 0.6 V range
* (timestep too small), where 50 and 200 ns ran through.
optran 0 0 0 200n 100u 10u
op
let idd_ua = -i(Vsupply)*1e6

* spectra of every noise source, for benches/noise.py
if idd_ua > 1
  noise v(VREF) Vsupply dec 20 0.1 100k 1
  setplot noise1
  set filetype=ascii
  write noise_spectra.raw
else
  echo "core carries no current: idd $&idd_ua uA"
end
.endc
.end
