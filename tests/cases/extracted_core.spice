* core, extracted by Magic (stand-in: M7 as X4, source and drain swapped)
.subckt core VDD VSS pbias_c tap_full tap_half
X1 xptat_d2 ngate xptat_s2 VSS sg13_hv_nmos w=20u l=2u
X2 tap_full pcas xoutleg_xa VDD sg13_hv_pmos w=8u l=1u
X3 VSS vg_tap tap_half VSS sg13_hv_nmos w=0.5u l=2u
X4 VSS vg_tap tap_full VSS
+ sg13_hv_nmos w=0.5u l=2u
X5 tap_full vg_tap VSS VSS rhigh l=6.1u w=0.5u
Cw1 VSS tap_full 1.7e-14
.ends core
