v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_lshift  -  1.2 V to VDD level shifter with VDDD-absent default} 0 -640 0 0 0.4 0.4 {}
T {Node S holds charge from power-up and has no static path. Start every bench with the supplies at 0 V,
because an operating point with VDDD up leaves S anywhere between 0 V and its real level.} 0 -600 0 0 0.25 0.25 {}
C {ipin.sym} 40 -520 0 0 {name=p1 lab=IN}
C {opin.sym} 240 -520 0 0 {name=p2 lab=OUT}
C {opin.sym} 240 -490 0 0 {name=p3 lab=OUTB}
C {iopin.sym} 40 -460 0 0 {name=p4 lab=VDDD}
C {iopin.sym} 40 -430 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -400 0 0 {name=p6 lab=VSS}

T {Input inverter on VDDD} 0 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDDD}
T {hv for low leakage,
1u: drives MN2 from 1.08 V} 140 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
T {0.5u: NMOS is the strong side} 140 140 0 0 0.2 0.2 {}

T {Latch} 400 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=X}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l14 lab=X}
C {lab_pin.sym} 820 -70 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 820 -100 0 1 {name=l16 lab=VDD}
T {MP1, MP2 0.3u/1u: weak latch,
so the pull-downs win quickly} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=X}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
T {MN1, MN2 2u/0.45u: gate at 1.08 V wins
over the latch in 3 ns at ss, -40 C} 540 160 0 0 0.2 0.2 {}

T {VDDD-absent default} 1100 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MPD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=X}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=VDD}
T {0.3u: lifts X, MN1 is off then} 1240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=D}
C {lab_pin.sym} 1220 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l32 lab=VSS}
T {0.5u: beats MP2 once X rises} 1240 140 0 0 0.2 0.2 {}

T {VDDD-loss detector} 1500 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MF l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 1620 -70 0 1 {name=l35 lab=S}
C {lab_pin.sym} 1620 -100 0 1 {name=l36 lab=VDD}
T {0.3u/1u: holds S at VDD
once the absent state latches} 1640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=MU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l37 lab=S}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=VDDD}
C {lab_pin.sym} 1620 130 0 1 {name=l39 lab=D}
C {lab_pin.sym} 1620 100 0 1 {name=l40 lab=VDD}
T {0.3u/10u, well at VDD: S parks near VDDD + |Vtp|
and is dumped into D as VDDD falls. Long, so MDET
wins when VDDD returns at ss, -40 C} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MDET l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=D}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {0.3u/2u: weak, so a slow VDDD decay at 105 C
releases D while S still holds charge} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -100 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l45 lab=S}
C {lab_pin.sym} 1900 -70 0 1 {name=l46 lab=VDD}
T {8u x 8u, about 100 fF, four times the drawn node D
(wiring 13 fF). Tied to VDD, so S follows a VDD ramp
and sets the absent state at power-up} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -100 0 0 {name=MB2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l48 lab=D}
C {lab_pin.sym} 2220 -70 0 1 {name=l49 lab=DB}
C {lab_pin.sym} 2220 -100 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l51 lab=DB}
C {lab_pin.sym} 2180 100 0 0 {name=l52 lab=D}
C {lab_pin.sym} 2220 130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l54 lab=VSS}
T {2u/0.45u against 0.3u/4u:
threshold close to Vtn, below
the level that S leaves on D} 2240 140 0 0 0.2 0.2 {}

T {Output buffers} 2500 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -100 0 0 {name=MO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l56 lab=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 2620 -100 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 2580 100 0 0 {name=l60 lab=X}
C {lab_pin.sym} 2620 130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2620 100 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -100 0 0 {name=MO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2880 -100 0 0 {name=l64 lab=Y}
C {lab_pin.sym} 2920 -70 0 1 {name=l65 lab=OUTB}
C {lab_pin.sym} 2920 -100 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MO4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l67 lab=OUTB}
C {lab_pin.sym} 2880 100 0 0 {name=l68 lab=Y}
C {lab_pin.sym} 2920 130 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2920 100 0 1 {name=l70 lab=VSS}
T {2u / 1u: 50 fF of TG gates
in about 3 ns at ss, -40 C} 2640 160 0 0 0.2 0.2 {}
