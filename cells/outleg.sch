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
C {iopin.sym} 0 -420 0 0 {name=p7 lab=tap_full}
C {iopin.sym} 0 -390 0 0 {name=p8 lab=tap_half}
T {PTAT share, alpha_p = 1} 200 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=Map l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=xa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=Mapc l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=xa}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=tap_full}
T {CTAT share, alpha_c = 1 (two units,
as many as the pass device)} 600 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=Mac[1:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=pbias_c}
C {lab_pin.sym} 620 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l12 lab=xc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=Macc[1:0] l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=xc}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 620 -300 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l16 lab=tap_full}
T {R3 and its taps} 1000 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R3a[14:0] w=0.5e-6 l=6.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l17 lab=tap_full,r3a[13:0]}
C {lab_pin.sym} 1000 -270 0 0 {name=l18 lab=r3a[13:0],tap_half}
C {sg13g2_pr/rhigh.sym} 1000 -150 0 0 {name=R3b[14:0] w=0.5e-6 l=6.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -180 0 0 {name=l19 lab=tap_half,r3b[13:0]}
C {lab_pin.sym} 1000 -120 0 0 {name=l20 lab=r3b[13:0],VSS}
T {30 unit segments (550 k), tap_half at 15:
both halves carry the same current} 1040 -300 0 0 0.2 0.2 {}
T {curvature device} 1400 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l21 lab=tap_full}
C {lab_pin.sym} 1380 -300 0 0 {name=l22 lab=vg_tap}
C {lab_pin.sym} 1420 -300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 -270 0 1 {name=l24 lab=VSS}
T {subthreshold leak, under 0.1% of the R3 current
below 60 C. Width set by the box fit at tt} 1460 -330 0 0 0.2 0.2 {}
