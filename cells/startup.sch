v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -540 0 0 {name=p3 lab=ngate}
C {iopin.sym} 0 -510 0 0 {name=p4 lab=pbias}
C {iopin.sym} 0 -480 0 0 {name=p5 lab=pcas}
C {iopin.sym} 0 -450 0 0 {name=p6 lab=pbias_c}
C {ipin.sym} 0 -420 0 0 {name=p7 lab=pd_h}
T {output-leg current sense} 200 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=Msc l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=pbias_c}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=xs}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=Mscc l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=xs}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=sense}
T {one CTAT unit, cascoded like the output leg. Ictat needs
Iptat, and the cascode passes current only once pcas is
biased, so the sense sees real output-leg current} 260 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=Msn l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 320 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -170 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mrel l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=sg}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 620 -200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l16 lab=VSS}
T {8x the sense diode: sinks 9 to 300 times
the pull-up once running} 660 -230 0 0 0.2 0.2 {}
T {release and injector} 800 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=Mpu[3:0] l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=top,pu[2:0]}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=pu_gate}
C {lab_pin.sym} 620 -400 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l20 lab=pu[2:0],sg}
T {weak pull-up, four 0.5u/40u in series: 0.21 uA standing at tt,
release ratio 9 or more at every corner and crossing. Its gate
sits on a node of its own, because 80 um2 of PMOS gate on ngate
coupled a 1.9 V supply fall into ngate and shut the PTAT loop} 660 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=Minj l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=sg}
C {lab_pin.sym} 1020 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -170 0 1 {name=l24 lab=VSS}
T {pulls pbias down while sg is high. L = 20u bounds the
kick: with L = 4u it drove the CTAT loop so far past its
point at ss, -40 C, 3.6 V that it collapsed on release
and the injector fired again, at about 1 MHz} 1060 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=Minjc l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l29 lab=pcas}
C {lab_pin.sym} 1280 -200 0 0 {name=l30 lab=sg}
C {lab_pin.sym} 1320 -200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 -170 0 1 {name=l32 lab=VSS}
T {pulls pcas down too: with ngate low its own
bias is off and the cascodes would stay shut at ss, 1.7 V} 1360 -230 0 0 0.2 0.2 {}
T {pull-up gate and power-down} 1600 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=Mgb l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1620 -400 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 -370 0 1 {name=l36 lab=pu_gate}
T {one PTAT unit: pu_gate is 0 V in the zero state} 1660 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=Mgd l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l37 lab=pu_gate}
C {lab_pin.sym} 1580 -200 0 0 {name=l38 lab=pu_gate}
C {lab_pin.sym} 1620 -200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 -170 0 1 {name=l40 lab=VSS}
T {weak diode, pu_gate near 0.6 V running} 1660 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=Mpue l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2080 -400 0 0 {name=l42 lab=pd_h}
C {lab_pin.sym} 2120 -400 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2120 -370 0 1 {name=l44 lab=top}
T {opens the pull-up stack in power-down} 2160 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=Mpds l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l45 lab=sg}
C {lab_pin.sym} 2080 -200 0 0 {name=l46 lab=pd_h}
C {lab_pin.sym} 2120 -200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 -170 0 1 {name=l48 lab=VSS}
T {injector off in power-down} 2160 -230 0 0 0.2 0.2 {}
