v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -540 0 0 {name=p3 lab=VDDD}
C {ipin.sym} 0 -510 0 0 {name=p4 lab=in}
C {opin.sym} 0 -480 0 0 {name=p5 lab=out}
C {opin.sym} 0 -450 0 0 {name=p6 lab=out_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MPI l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=in_n}
T {L = 1u for low leakage from VDDD} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MNI l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=in_n}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP1 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l10 lab=b}
C {lab_pin.sym} 1220 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l12 lab=a}
T {weak, so MN1 wins. No longer than 10u, since its channel
charge pulls a below VSS when b falls} 1260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP2 l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1220 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l16 lab=b}
T {short, for a small gate load on a} 1260 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=VSS}
T {overcomes MP1 down to VDDD = 0.8 V at ss, -40 C, 3.6 V} 1260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l21 lab=b}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 1220 200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l24 lab=VSS}
T {overcomes MP2, same margin as MN1} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1180 400 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1220 400 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 430 0 1 {name=l28 lab=VSS}
T {pulls b down once a passes its threshold, so the latch flips with a below 1 V} 1260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -150 0 0 {name=MPD l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2580 -150 0 0 {name=l30 lab=k}
C {lab_pin.sym} 2620 -150 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2620 -120 0 1 {name=l32 lab=k}
T {MPK mirrors four times the current that CK draws} 2660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 50 0 0 {name=MPK l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 20 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2580 50 0 0 {name=l34 lab=k}
C {lab_pin.sym} 2620 50 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2620 80 0 1 {name=l36 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 250 0 0 {name=MPR l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2580 250 0 0 {name=l38 lab=out}
C {lab_pin.sym} 2620 250 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2620 280 0 1 {name=l40 lab=k}
T {ties k to VDD while out is low, so a rising VDDD
cannot lift k above VDD and shrink the next kick} 2660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 450 0 0 {name=MPL l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2580 450 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 2620 450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2620 480 0 1 {name=l44 lab=x}
T {leakage pull-up on a, the DC default once the kick is spent
(about 0.2 pA at tt, 27 C)} 2660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 650 0 0 {name=MPC l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 620 0 1 {name=l45 lab=x}
C {lab_pin.sym} 2580 650 0 0 {name=l46 lab=in}
C {lab_pin.sym} 2620 650 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2620 680 0 1 {name=l48 lab=a}
T {cuts the pull-ups off a while in is high, so MPK and MPL
stay under 2.6 V even when k sits above VDD} 2660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -400 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3980 -400 0 0 {name=l50 lab=b}
C {lab_pin.sym} 4020 -400 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 4020 -370 0 1 {name=l52 lab=out_n}
T {0.5 pF in 0.1 us at ss, -40 C. L = 1u for low leakage} 4060 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -200 0 0 {name=MN4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l53 lab=out_n}
C {lab_pin.sym} 3980 -200 0 0 {name=l54 lab=b}
C {lab_pin.sym} 4020 -200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 4020 -170 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MP4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 4020 0 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 4020 30 0 1 {name=l60 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=MN5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l61 lab=out}
C {lab_pin.sym} 3980 200 0 0 {name=l62 lab=out_n}
C {lab_pin.sym} 4020 200 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 4020 230 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 620 0 0 {name=CA model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 590 0 1 {name=l65 lab=a}
C {lab_pin.sym} 1200 650 0 1 {name=l66 lab=VDD}
T {16 fF: holds a near VDD during the supply ramp,
and keeps a above -0.4 V when b falls} 1260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -380 0 0 {name=CK model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -410 0 1 {name=l67 lab=k}
C {lab_pin.sym} 2600 -350 0 1 {name=l68 lab=VDDD}
T {79 fF, five times the least that releases
within 30 us at ss, -40 C} 2660 -410 0 0 0.2 0.2 {}
T {in high (PD) gives out high and out_n low. With VDDD at 0 V, out is low.} -20 -700 0 0 0.3 0.3 {}
T {in_n on VDDD} 200 -560 0 0 0.4 0.4 {}
T {latch} 1200 -560 0 0 0.4 0.4 {}
T {release when VDDD falls} 2600 -560 0 0 0.4 0.4 {}
T {VDDD falling with in high: k follows it down through CK, MPD conducts
once k is about 0.6 V below VDD, and MPK pulls a up. MN3 then pulls b
down and the latch settles with out low. The first 0.6 V of a dip on
VDDD gives no current, so noise on VDDD does not trip it.} 2540 800 0 0 0.2 0.2 {}
T {output drivers} 4000 -560 0 0 0.4 0.4 {}
T {MP1 to MP4, MN1 to MN5, MPR and MPC see up to 3.6 V on the gate
oxide at logic levels, as the RANGE inverters do.} 3940 320 0 0 0.2 0.2 {}
