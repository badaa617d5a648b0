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
C {iopin.sym} 0 -480 0 0 {name=p5 lab=pbias_c}
C {iopin.sym} 0 -450 0 0 {name=p6 lab=vg_tap}
C {ipin.sym} 0 -420 0 0 {name=p7 lab=pd_h}
C {ipin.sym} 0 -390 0 0 {name=p8 lab=pd_n}
T {M0 and its feed} 200 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=Mf0 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=f0}
T {half unit, alpha_m = 1/2: halves the
replica's gm for the loop's bandwidth} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=Mf0c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=f0}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=vg}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=vg}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=VSS}
T {W/L = 1/4 sets the inversion level that
flattens the sum with the PTAT term (box fit)} 260 -130 0 0 0.2 0.2 {}
T {replica and inverting stage} 700 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=Mf1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 720 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 720 -370 0 1 {name=l16 lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=Mf1c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 720 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 -270 0 1 {name=l20 lab=nd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M0r l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l21 lab=nd}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=vr2}
C {lab_pin.sym} 720 -100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -70 0 1 {name=l24 lab=VSS}
T {equal to M0, gate on top of R2} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=Minv l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l25 lab=pbias_c}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 1020 -100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l28 lab=VSS}
T {long L: low gm/I cuts the loop's
bandwidth, nd stays near 0.85 V} 1060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cc model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 1000 130 0 0 {name=l30 lab=VSS}
T {dominant pole of the copy loop on nd,
72 to 74 deg of margin at tt, ss_cold and ff_hot} 1040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=Mld l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l32 lab=pbias_c}
C {lab_pin.sym} 1020 -400 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l34 lab=pbias_c}
T {diode keeps pbias_c a low-impedance node} 1060 -430 0 0 0.2 0.2 {}
T {pass device into R2} 1500 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=Mp[1:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l36 lab=pbias_c}
C {lab_pin.sym} 1520 -400 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1520 -370 0 1 {name=l38 lab=xp}
T {two units, Ictat = VG / R2 = 0.87 uA at tt} 1560 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=Mpc[1:0] l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 1480 -300 0 0 {name=l40 lab=pcas}
C {lab_pin.sym} 1520 -300 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1520 -270 0 1 {name=l42 lab=vr2}
T {cascoded like its copies in outleg,
so their VSD and the current ratio track VDD} 1560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 -150 0 0 {name=R2a[17:0] w=0.5e-6 l=6.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -180 0 0 {name=l43 lab=vr2,r2a[16:0]}
C {lab_pin.sym} 1520 -120 0 0 {name=l44 lab=r2a[16:0],vg_tap}
C {sg13g2_pr/rhigh.sym} 1520 -50 0 0 {name=R2b[21:0] w=0.5e-6 l=6.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -80 0 0 {name=l45 lab=vg_tap,r2b[20:0]}
C {lab_pin.sym} 1520 -20 0 0 {name=l46 lab=r2b[20:0],VSS}
T {R2 = 40 units (734 k). vg_tap sits 22 units up,
so M7's gate is 0.55 VG and follows the NMOS threshold} 1560 -100 0 0 0.2 0.2 {}
T {power-down} 2400 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=Mpdc l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l48 lab=pd_n}
C {lab_pin.sym} 2420 -400 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2420 -370 0 1 {name=l50 lab=pbias_c}
T {CTAT mirror gates to VDD} 2460 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=Mpdn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l51 lab=nd}
C {lab_pin.sym} 2380 -100 0 0 {name=l52 lab=pd_h}
C {lab_pin.sym} 2420 -100 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2420 -70 0 1 {name=l54 lab=VSS}
T {empties Cc: otherwise nd stays near 0.85 V
and Minv keeps drawing for as long as Cc holds it} 2460 -130 0 0 0.2 0.2 {}
