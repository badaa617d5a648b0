v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=RANGE}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=tap_full}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=tap_half}
C {opin.sym} 0 -250 0 0 {name=p6 lab=vin}
T {RANGE low selects tap_half, high selects tap_full} -20 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=RANGE}
C {lab_pin.sym} 220 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l4 lab=range_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=range_n}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} 220 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l8 lab=VSS}
T {MP1, MN1 input inverter. The PMOS has 3.3 times the
NMOS W/L, which makes up for its lower mobility and puts
the trip point at 0.45 to 0.49 VDD at every corner.
L=4u limits the crowbar current while RANGE moves
through its 10 us edge.} 140 170 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=range_n}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=VSS}
T {Cw1 and Cw2 are wire-load estimates,
5 fF per net inside the cell} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l12 lab=range_n}
C {lab_pin.sym} 720 -100 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l14 lab=range_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MN2 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l15 lab=range_p}
C {lab_pin.sym} 680 100 0 0 {name=l16 lab=range_n}
C {lab_pin.sym} 720 100 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l18 lab=VSS}
T {MP2, MN2 NMOS has 13 times the PMOS W/L, so the trip
point sits near the level where MN4 turns off. range_p
then moves only once MN4 has nearly let go, and the two
taps are not shorted through MN3 and MN4.
MN2 has L = 0.6u, the shortest length that the
sg13_hv VGS rating covers.} 640 170 0 0 0.2 0.2 {}
T {MP1, MN1, MP2, MN2 see the full VDD (3.6 V) across
the gate oxide. Accepted, the kit has no thicker oxide.} 140 310 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=range_p}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l21 lab=tap_full}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 lab=range_p}
C {lab_pin.sym} 1220 -100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=l24 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=tap_full}
C {lab_pin.sym} 1180 100 0 0 {name=l26 lab=range_n}
C {lab_pin.sym} 1220 100 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=l28 lab=vin}
T {MN3, MP3 full-tap gate. vin loads it with gate
capacitance only, so no DC flows and Ron does not enter
the error. W=0.5u L=1u keeps Ron far below the tap
impedance at ss_cold, where MN3 conducts alone, and
keeps the junction and channel leakage into the 200 to
600 kohm taps at a few pA at 125 C.} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MN4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l29 lab=tap_half}
C {lab_pin.sym} 1680 -100 0 0 {name=l30 lab=range_n}
C {lab_pin.sym} 1720 -100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1720 -70 0 1 {name=l32 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MP4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l33 lab=tap_half}
C {lab_pin.sym} 1680 100 0 0 {name=l34 lab=range_p}
C {lab_pin.sym} 1720 100 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1720 130 0 1 {name=l36 lab=vin}
T {MN4, MP4 half-tap gate, same size as the full-tap
gate so that both ranges see the same leakage.
At 3.6 V the on MN4 and the off MP4 see VDD - V(tap_half),
3.30 V at 27 C and 3.31 V at ff, 125 C, where the tap sits 2.8% low.} 1640 170 0 0 0.2 0.2 {}
