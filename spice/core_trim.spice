* lepcurve core with the trimmed output leg, a staged block outside the IP

.subckt core_trim VDD VSS pbias_c tap_full tap_half pd_h pd_n range_p range_n
+ h0 h0_n h1 h1_n h2 h2_n h3 h3_n h4 h4_n h5 h5_n h6 h6_n h7 h7_n
+ f0 f0_n f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n f6 f6_n f7 f7_n
+ t0 t0_n t1 t1_n t2 t2_n t3 t3_n
Xptat VDD VSS pbias pcas ngate pd_h pd_n ptat
Xctat VDD VSS pbias pcas pbias_c vg_tap pd_h pd_n ctat
Xoutleg VDD VSS pbias pcas pbias_c vg_tap tap_full tap_half range_p range_n
+ h0 h0_n h1 h1_n h2 h2_n h3 h3_n h4 h4_n h5 h5_n h6 h6_n h7 h7_n
+ f0 f0_n f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n f6 f6_n f7 f7_n
+ t0 t0_n t1 t1_n t2 t2_n t3 t3_n outleg_trim
Xstartup VDD VSS ngate pbias pcas pbias_c pd_h startup
.ends core_trim
