v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_bias  -  IREF mirrors and bias lines with power-down pulls} 0 -520 0 0 0.4 0.4 {}
T {Each line is driven by its own branch, so all lines charge at once after BIAS_EN rises.} 0 -480 0 0 0.25 0.25 {}
C {iopin.sym} 40 -420 0 0 {name=p1 lab=IREF}
C {ipin.sym} 40 -390 0 0 {name=p2 lab=EN}
C {ipin.sym} 40 -360 0 0 {name=p3 lab=ENB}
C {opin.sym} 240 -420 0 0 {name=p4 lab=VBN}
C {opin.sym} 240 -390 0 0 {name=p5 lab=VBNC}
C {opin.sym} 240 -360 0 0 {name=p6 lab=VBP}
C {opin.sym} 240 -330 0 0 {name=p7 lab=VBPC}
C {iopin.sym} 40 -330 0 0 {name=p8 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p9 lab=VSS}

T {Reference diode} 0 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {unit 2/4: 2 uA at 0.89 V,
long L for matching} 140 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VSS}
T {unit, 2 uA into the PMOS diode} 340 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=VBPC}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VSS}
T {unit, 2 uA for VBPC} 540 -60 0 0 0.2 0.2 {}

T {PMOS lines} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 80 120 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 120 150 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 120 120 0 1 {name=l16 lab=VDD}
T {unit PMOS diode, 2 uA} 140 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=M8 l=7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 120 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 320 150 0 1 {name=l19 lab=VBPC}
C {lab_pin.sym} 320 120 0 1 {name=l20 lab=VDD}
T {W/L 1/7: folding nodes 0.67 V below VDD,
N pair keeps 0.25 V of drain at 3.0 V} 340 160 0 0 0.2 0.2 {}

T {NMOS lines} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 340 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 80 340 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 120 370 0 1 {name=l23 lab=VBN}
C {lab_pin.sym} 120 340 0 1 {name=l24 lab=VDD}
T {unit, 2 uA} 140 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 480 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 80 480 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 120 510 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 480 0 1 {name=l28 lab=VSS}
T {unit NMOS diode: VBN} 140 520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 340 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 280 340 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 320 370 0 1 {name=l31 lab=VBNC}
C {lab_pin.sym} 320 340 0 1 {name=l32 lab=VDD}
T {unit, 2 uA} 340 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=M6 l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l33 lab=VBNC}
C {lab_pin.sym} 280 480 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 320 510 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l36 lab=VSS}
T {W/L 1/5: PDN 0.25 V below the P pair
at VCM = 0 V, also the tail of the summing regulator} 340 520 0 0 0.2 0.2 {}

T {Power-down pulls: every line to its off rail} 600 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l37 lab=IREF}
C {lab_pin.sym} 680 120 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 720 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 120 0 1 {name=l40 lab=VSS}
T {takes IREF, stops the mirrors} 740 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 880 120 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 920 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 120 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 1 {name=l45 lab=VBNC}
C {lab_pin.sym} 1080 120 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1120 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 340 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 680 340 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 720 370 0 1 {name=l51 lab=VBP}
C {lab_pin.sym} 720 340 0 1 {name=l52 lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 340 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 880 340 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 920 370 0 1 {name=l55 lab=VBPC}
C {lab_pin.sym} 920 340 0 1 {name=l56 lab=VDD}
T {minimum pulls, leakage only when on} 740 380 0 0 0.2 0.2 {}
