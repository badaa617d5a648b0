v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -540 0 0 {name=p3 lab=pbias}
C {iopin.sym} 0 -510 0 0 {name=p4 lab=pcas}
C {iopin.sym} 0 -480 0 0 {name=p5 lab=ngate}
C {ipin.sym} 0 -450 0 0 {name=p6 lab=pd_h}
C {ipin.sym} 0 -420 0 0 {name=p7 lab=pd_n}
T {PTAT loop} 200 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=x3}
T {mirror unit, about 0.2 uA. 8u/8u: every PMOS unit
of both mirrors has 64 um2, which took VREF's sigma
from 1.8% to 1.5% (0.3 V range, schematic)} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=x3}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=ngate}
T {cascode, wide so its VSG
stays under the unit's} 260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=Mc1 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 220 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=d1}
T {holds M1's drain at 0.14 to 0.27 V, cold to hot.
At ff, 125 C it enters triode (VDS 33 mV), which is harmless:
its drain is ngate, set by M1's VGS and not by VDD} 260 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M1 l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 220 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l16 lab=VSS}
T {W/L = 40 keeps M1 deep in weak inversion,
so V(R1) stays within 2% of vT ln 8} 260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 620 -400 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l20 lab=x4}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=x4}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l24 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mc2 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 620 -200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M2[7:0] l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 620 -100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -70 0 1 {name=l32 lab=s2}
T {Np = 8 units, each an M1} 660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 20 0 0 {name=R1[13:0] w=0.5e-6 l=6.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -10 0 0 {name=l33 lab=s2,r1n[12:0]}
C {lab_pin.sym} 620 50 0 0 {name=l34 lab=r1n[12:0],VSS}
T {R1 = 14 unit segments (257 k), Iptat = vT ln 8 / R1 = 0.21 uA.
The unit is shared with R2 and R3, so their ratios hold over corners.} 660 0 0 0 0.2 0.2 {}
T {cascode bias} 1000 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=Mb2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l36 lab=pcas}
C {lab_pin.sym} 1020 -400 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l38 lab=pcas}
T {weak diode, sits one VSD
below the unit's gate} 1060 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=Mb1 l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 lab=pcas}
C {lab_pin.sym} 980 -100 0 0 {name=l40 lab=ngate}
C {lab_pin.sym} 1020 -100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l42 lab=VSS}
T {copy of M1 sinks Iptat, 15% more at tt
because its drain sits at pcas, not near 0.15 V} 1060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=Mb3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1420 -400 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l46 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=Mb4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l47 lab=ncas}
C {lab_pin.sym} 1380 -100 0 0 {name=l48 lab=ncas}
C {lab_pin.sym} 1420 -100 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1420 -70 0 1 {name=l50 lab=VSS}
T {weak diode puts ncas 0.19 V above
Mc1's VGS at tt. A wider one brings d1 lower,
and V(R1) then follows VDD (0.6% at ss_cold)} 1460 -130 0 0 0.2 0.2 {}
T {supply steps and power-down} 1800 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -500 0 0 {name=Cpb model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -530 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 1800 -470 0 0 {name=l52 lab=VDD}
T {1 pF to VDD: pbias and pcas must follow a fast supply fall.
With the gate lines held only by their load to VSS the cascodes
shut and the loop fell to its zero state (3.6 to 1.7 V in 1 us)} 1840 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -350 0 0 {name=Cpc model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -380 0 0 {name=l53 lab=pcas}
C {lab_pin.sym} 1800 -320 0 0 {name=l54 lab=VDD}
T {1 pF to VDD} 1840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=Mpdb l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1780 -150 0 0 {name=l56 lab=pd_n}
C {lab_pin.sym} 1820 -150 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 -120 0 1 {name=l58 lab=pbias}
T {power-down: mirror gates to VDD} 1860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mpdg l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l59 lab=ngate}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=pd_h}
C {lab_pin.sym} 1820 0 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l62 lab=VSS}
T {power-down: PTAT pair off} 1860 -30 0 0 0.2 0.2 {}
