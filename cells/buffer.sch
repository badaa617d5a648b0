v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vin}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=vfb}
C {opin.sym} -200 -280 0 0 {name=p5 lab=VREF}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=pbias_c}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pbias_c}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {copy of the core's pbias_c unit, 0.5 uA; the only gate this cell puts on pbias_c} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {bias diode, long L so that MN copies it closely} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 420 230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
T {same as MB, 0.5 uA into MP} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VDD}
T {PMOS mirror unit (0.5 uA) for the tail and M7} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MT[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {two units, 1 uA tail; keeps 0.4 V across it at 1.7 V, ss, -40 C with vin at 0.6 V} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M1[5:0] l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 820 230 0 1 {name=l22 lab=stage1}
C {lab_pin.sym} 780 200 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=tail}
T {six 20/1 units a side: weak inversion, so VSG is near 0.7 V at ss, -40 C; bulk on the common source for headroom} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M2[5:0] l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1220 230 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=vfb}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=tail}
T {matches M1; 120 um2 a side keeps the pair's share of the offset sigma near 0.5 mV} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M4 l=1.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=stage1}
C {lab_pin.sym} 820 430 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 820 400 0 1 {name=l32 lab=VSS}
T {same unit as M3 and M6, so stage1 rests at the mirror voltage and the pair sees equal drains} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M3 l=1.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 1220 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 1220 400 0 1 {name=l36 lab=VSS}
T {mirror diode; 36 um2 for matching, still in weak inversion for gain} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M7[15:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l38 lab=VREF}
C {lab_pin.sym} 1580 0 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 1620 0 0 1 {name=l40 lab=VDD}
T {sixteen MP units, 8 uA for M6} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M6[15:0] l=1.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=VREF}
C {lab_pin.sym} 1620 430 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l43 lab=stage1}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=VSS}
T {sixteen M3 units at 8 uA: gm6/CL at 20 pF stays above twice the unity-gain frequency at every corner} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 200 0 0 {name=RZ w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l45 lab=stage1}
C {lab_pin.sym} 2000 230 0 0 {name=l46 lab=zero}
T {about 21 kOhm: left-half-plane zero near three times the unity-gain frequency, 55 deg at ff, 125 C, 20 pF} 2030 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CC model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l47 lab=zero}
C {lab_pin.sym} 2000 430 0 0 {name=l48 lab=VREF}
T {2.65 pF: unity-gain frequency 0.6 to 0.9 MHz, so 36 dB of loop gain at 10 kHz at ss, -40 C} 2030 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 700 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 2000 730 0 0 {name=l50 lab=VSS}
T {1 pF: holds vin still above a few 100 kHz, since the tap and mux leave it near 1 MOhm and the pair's tail couples into it} 2030 690 0 0 0.2 0.2 {}
C {capa.sym} 2400 700 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2400 670 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 2400 730 0 0 {name=l52 lab=VSS}
T {wire-load estimate} 2430 690 0 0 0.2 0.2 {}
C {capa.sym} 2700 700 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 2700 670 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 2700 730 0 0 {name=l54 lab=VSS}
T {wire-load estimate} 2730 690 0 0 0.2 0.2 {}
C {capa.sym} 3000 700 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 3000 670 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 3000 730 0 0 {name=l56 lab=VSS}
T {wire-load estimate} 3030 690 0 0 0.2 0.2 {}
C {capa.sym} 3300 700 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 3300 670 0 0 {name=l57 lab=stage1}
C {lab_pin.sym} 3300 730 0 0 {name=l58 lab=VSS}
T {wire-load estimate} 3330 690 0 0 0.2 0.2 {}
C {capa.sym} 3600 700 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 3600 670 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 3600 730 0 0 {name=l60 lab=VSS}
T {wire-load estimate} 3630 690 0 0 0.2 0.2 {}
C {capa.sym} 3900 700 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 3900 670 0 0 {name=l61 lab=zero}
C {lab_pin.sym} 3900 730 0 0 {name=l62 lab=VSS}
T {wire-load estimate} 3930 690 0 0 0.2 0.2 {}
