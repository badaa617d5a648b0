* core, extracted by Magic (stand-in: two devices in M7's place)
.subckt core VDD VSS pbias_c tap_full tap_half
X1 VSS vg_tap tap_full VSS sg13_hv_nmos w=0.5u l=2u
X2 tap_full vg_tap VSS VSS sg13_hv_nmos w=0.5u l=2u
.ends core
