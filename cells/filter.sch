v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=vtap}
C {opin.sym} 0 -310 0 0 {name=p4 lab=vin}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=pbias_c}
C {ipin.sym} 0 -250 0 0 {name=p6 lab=pd_h}
T {low-pass between the mux and the buffer} 200 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=RF[39:0] w=0.5e-6 l=36.75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 lab=vtap,rf[38:0]}
C {lab_pin.sym} 200 -370 0 0 {name=l2 lab=rf[38:0],vin}
T {4 MOhm, with CF a corner near 5 kHz. It cuts the core's
noise above the corner and the tap's share of supply ripple} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CF model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=VSS}
T {8 pF: its kT/C is 23 uV. A larger CF loads the tap
for longer while the bypass charges it} 240 -200 0 0 0.2 0.2 {}
T {start-up bypass} 1000 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=Mbn l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l5 lab=vtap}
C {lab_pin.sym} 980 -400 0 0 {name=l6 lab=byp}
C {lab_pin.sym} 1020 -400 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1020 -370 0 1 {name=l8 lab=vin}
T {closed from the moment the core runs until
the tap has settled, so the 32 us filter
does not slow the start-up. 0.5u wide: at 2u
its channel charge stepped vin by -0.98 mV
as it opened (ss, -40 C)} 1060 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=Mbp l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l9 lab=vtap}
C {lab_pin.sym} 980 -250 0 0 {name=l10 lab=byp_n}
C {lab_pin.sym} 1020 -250 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 -220 0 1 {name=l12 lab=vin}
T {turns off first, on the slow edge of byp_n,
while Mbn still holds vin to the tap} 1060 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=Mbd l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l55 lab=vin}
C {lab_pin.sym} 980 -100 0 0 {name=l56 lab=byp_d}
C {lab_pin.sym} 1020 -100 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l58 lab=vin}
T {dummy, drain and source on vin: it turns on just after
Mbn turns off and takes back Mbn's channel charge.
0.3u against Mbn's 0.5u left -0.04 mV (ss, -40 C),
0.25u and 0.2u left -0.07 and -0.10 mV} 1060 -130 0 0 0.2 0.2 {}
T {bypass delay} 1600 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=Mdc l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l14 lab=pbias_c}
C {lab_pin.sym} 1620 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1620 -370 0 1 {name=l16 lab=delay}
T {a 1/32 copy of the CTAT unit, about 13 nA:
no current until the core runs} 1660 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=Cd model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l17 lab=delay}
C {lab_pin.sym} 1600 -170 0 0 {name=l18 lab=VSS}
T {1.2 pF: 40 to 110 us to an NMOS threshold,
while the tap settles with CF on it} 1640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -50 0 0 {name=Mdr l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l19 lab=delay}
C {lab_pin.sym} 1580 -50 0 0 {name=l20 lab=pd_h}
C {lab_pin.sym} 1620 -50 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1620 -20 0 1 {name=l22 lab=VSS}
T {empties Cd in power-down, so every
wake-up starts with the bypass closed} 1660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=Mtu l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l24 lab=pbias_c}
C {lab_pin.sym} 2220 -400 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2220 -370 0 1 {name=l26 lab=trip}
T {current-starved first stage: its trip point
is near the NMOS threshold at any VDD,
and its crowbar current is at most 13 nA} 2260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -250 0 0 {name=Mth l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l27 lab=trip}
C {lab_pin.sym} 2180 -250 0 0 {name=l28 lab=delay}
C {lab_pin.sym} 2220 -250 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2220 -220 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=Mi1p l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2680 -400 0 0 {name=l32 lab=trip}
C {lab_pin.sym} 2720 -400 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2720 -370 0 1 {name=l34 lab=byp_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -250 0 0 {name=Mi1n l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 1 {name=l35 lab=byp_n}
C {lab_pin.sym} 2680 -250 0 0 {name=l36 lab=trip}
C {lab_pin.sym} 2720 -250 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2720 -220 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=Mi2p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 3180 -400 0 0 {name=l40 lab=byp_n}
C {lab_pin.sym} 3220 -400 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 3220 -370 0 1 {name=l42 lab=byp}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -250 0 0 {name=Mi2n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 1 {name=l43 lab=byp}
C {lab_pin.sym} 3180 -250 0 0 {name=l44 lab=byp_n}
C {lab_pin.sym} 3220 -250 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 3220 -220 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -100 0 0 {name=Mi3p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3180 -100 0 0 {name=l60 lab=byp}
C {lab_pin.sym} 3220 -100 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 3220 -70 0 1 {name=l62 lab=byp_d}
T {drives the dummy one gate delay after byp} 3260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 50 0 0 {name=Mi3n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 20 0 1 {name=l63 lab=byp_d}
C {lab_pin.sym} 3180 50 0 0 {name=l64 lab=byp}
C {lab_pin.sym} 3220 50 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3220 80 0 1 {name=l66 lab=VSS}
C {capa.sym} 4500 -300 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 4500 -330 0 1 {name=l67 lab=byp_d}
C {lab_pin.sym} 4500 -270 0 1 {name=l68 lab=VSS}
C {capa.sym} 3700 -300 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 3700 -330 0 1 {name=l47 lab=delay}
C {lab_pin.sym} 3700 -270 0 1 {name=l48 lab=VSS}
C {capa.sym} 3900 -300 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 3900 -330 0 1 {name=l49 lab=trip}
C {lab_pin.sym} 3900 -270 0 1 {name=l50 lab=VSS}
C {capa.sym} 4100 -300 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 4100 -330 0 1 {name=l51 lab=byp}
C {lab_pin.sym} 4100 -270 0 1 {name=l52 lab=VSS}
C {capa.sym} 4300 -300 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 4300 -330 0 1 {name=l53 lab=byp_n}
C {lab_pin.sym} 4300 -270 0 1 {name=l54 lab=VSS}
T {wire-load estimates, 5 fF per net inside the cell} 3700 -220 0 0 0.2 0.2 {}
