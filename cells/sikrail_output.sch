v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_output  -  class-AB control, output pair, Miller caps, clamp} 0 -480 0 0 0.4 0.4 {}
T {The clamp holds both output gates off, so OUT is high-impedance while OEN is low.} 0 -440 0 0 0.25 0.25 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=OP}
C {ipin.sym} 40 -370 0 0 {name=p2 lab=ON}
C {opin.sym} 240 -400 0 0 {name=p3 lab=OUT}
C {ipin.sym} 40 -340 0 0 {name=p4 lab=VBN}
C {ipin.sym} 40 -310 0 0 {name=p5 lab=VBP}
C {opin.sym} 240 -370 0 0 {name=p6 lab=VABP}
C {opin.sym} 240 -340 0 0 {name=p7 lab=VABN}
C {ipin.sym} 40 -280 0 0 {name=p8 lab=EN}
C {ipin.sym} 40 -250 0 0 {name=p9 lab=ENB}
C {ipin.sym} 40 -220 0 0 {name=p10 lab=OEN}
C {ipin.sym} 40 -190 0 0 {name=p11 lab=OENB}
C {iopin.sym} 240 -310 0 0 {name=p12 lab=VDD}
C {iopin.sym} 240 -280 0 0 {name=p13 lab=VSS}

T {Floating class-AB control} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MABP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=OP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VABP}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=ON}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=OP}
T {half the 6 uA branch,
well at source} 140 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MABN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=OP}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VABN}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=ON}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {half the 6 uA branch} 380 40 0 0 0.2 0.2 {}

T {Translinear stacks} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 220 0 0 {name=MRP1 l=0.5u w=0.4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l10 lab=RP1}
C {lab_pin.sym} 120 250 0 1 {name=l11 lab=RP1}
C {lab_pin.sym} 120 220 0 1 {name=l12 lab=VDD}
T {four 0.4 um units for the 16 fingers
of MOP: the narrow unit keeps the
quiescent ratio over corners} 140 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 380 0 0 {name=MRP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l13 lab=RP1}
C {lab_pin.sym} 80 380 0 0 {name=l14 lab=VABP}
C {lab_pin.sym} 120 410 0 1 {name=l15 lab=VABP}
C {lab_pin.sym} 120 380 0 1 {name=l16 lab=RP1}
T {replica of MABP} 140 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MRPS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l17 lab=VABP}
C {lab_pin.sym} 80 540 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 120 570 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 540 0 1 {name=l20 lab=VSS}
T {unit, 2 uA} 140 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 540 0 0 {name=MRN1 l=0.5u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 510 0 1 {name=l21 lab=RN1}
C {lab_pin.sym} 320 540 0 0 {name=l22 lab=RN1}
C {lab_pin.sym} 360 570 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 360 540 0 1 {name=l24 lab=VSS}
T {four units, MON / 67} 380 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 380 0 0 {name=MRN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 350 0 1 {name=l25 lab=VABN}
C {lab_pin.sym} 320 380 0 0 {name=l26 lab=VABN}
C {lab_pin.sym} 360 410 0 1 {name=l27 lab=RN1}
C {lab_pin.sym} 360 380 0 1 {name=l28 lab=VSS}
T {replica of MABN} 380 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 220 0 0 {name=MRNS l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 360 250 0 1 {name=l31 lab=VABN}
C {lab_pin.sym} 360 220 0 1 {name=l32 lab=VDD}
T {unit, 2 uA} 380 260 0 0 0.2 0.2 {}

T {Output pair and Miller capacitors} 600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MOP l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=OP}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=VDD}
T {16 fingers: 250 uA with OUT 0.15 V
from VDD leaves 0.20 V of saturation
voltage (tt), so the Miller gain holds
near the rail} 740 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MON l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 720 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l40 lab=VSS}
T {16 fingers: 190 uA at 0.15 V from VSS
with 0.16 V of saturation voltage (tt)} 740 240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CC1 model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 960 30 0 1 {name=l42 lab=ZP}
T {2.9 pF, half of the Miller
capacitance, cut from 3.5 pF once
the second pole rose} 980 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=RZP w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 1 {name=l71 lab=ZP}
C {lab_pin.sym} 1160 30 0 1 {name=l72 lab=OP}
T {8.6 kOhm puts the Miller zero in the
left half-plane near the crossover} 1180 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CC2 model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 960 230 0 1 {name=l44 lab=ZN}
T {other half} 980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 200 0 0 {name=RZN w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 170 0 1 {name=l73 lab=ZN}
C {lab_pin.sym} 1160 230 0 1 {name=l74 lab=ON}
T {matches RZP} 1180 240 0 0 0.2 0.2 {}

T {Output clamp and power-down pulls} 600 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=MCLP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 680 420 0 0 {name=l46 lab=OEN}
C {lab_pin.sym} 720 450 0 1 {name=l47 lab=OP}
C {lab_pin.sym} 720 420 0 1 {name=l48 lab=VDD}
T {holds MOP off against 14 uA} 740 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 580 0 0 {name=MCLN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l49 lab=ON}
C {lab_pin.sym} 680 580 0 0 {name=l50 lab=OENB}
C {lab_pin.sym} 720 610 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 720 580 0 1 {name=l52 lab=VSS}
T {holds MON off} 740 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 960 420 0 0 {name=MPU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 940 420 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 980 450 0 1 {name=l55 lab=VABP}
C {lab_pin.sym} 980 420 0 1 {name=l56 lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 960 580 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l57 lab=VABN}
C {lab_pin.sym} 940 580 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 980 610 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 980 580 0 1 {name=l60 lab=VSS}
T {minimum pulls} 1000 620 0 0 0.2 0.2 {}
