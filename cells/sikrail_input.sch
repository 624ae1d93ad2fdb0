v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_input  -  complementary pairs with saturation-point control} 0 -560 0 0 0.4 0.4 {}
T {Each tail runs through an extra device (M3N, M3P) whose gate follows the other pair's
common source, so a tail saturates only where the other pair runs out of headroom.
The keepers hold SN and SP defined when a tail is pinched, which keeps the cross control
from latching both tails off near a rail.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -370 0 0 {name=p2 lab=INN}
C {opin.sym} 240 -400 0 0 {name=p3 lab=NDP}
C {opin.sym} 240 -370 0 0 {name=p4 lab=NDN}
C {opin.sym} 240 -340 0 0 {name=p5 lab=PDP}
C {opin.sym} 240 -310 0 0 {name=p6 lab=PDN}
C {ipin.sym} 40 -340 0 0 {name=p7 lab=VBN}
C {ipin.sym} 40 -310 0 0 {name=p8 lab=VBP}
C {ipin.sym} 40 -280 0 0 {name=p9 lab=EN}
C {ipin.sym} 40 -250 0 0 {name=p10 lab=ENB}
C {iopin.sym} 40 -220 0 0 {name=p11 lab=VDD}
C {iopin.sym} 40 -190 0 0 {name=p12 lab=VSS}

T {N pair and tail} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN1 l=2.5u w=20u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=NDN}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=SN}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {700 um2 for flicker noise,
W/L 112 near weak inversion} 140 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MN2 l=2.5u w=20u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=NDP}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=SN}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {matches MN1} 380 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 180 0 0 {name=M3N l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 80 180 0 0 {name=l10 lab=VB1}
C {lab_pin.sym} 120 210 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 120 180 0 1 {name=l12 lab=VSS}
T {W/L 1/2 sets the N ramp slope
against the P ramp (gm sweep)} 140 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 340 0 0 {name=M2N l=4u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 80 340 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l16 lab=VSS}
T {8 units: 16 uA N tail} 140 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 180 0 0 {name=MKN l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 150 0 1 {name=l17 lab=SN}
C {lab_pin.sym} 320 180 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 360 210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 360 180 0 1 {name=l20 lab=VSS}
T {keeper, 0.25 uA} 380 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 340 0 0 {name=MBYN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 310 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 320 340 0 0 {name=l22 lab=BYN}
C {lab_pin.sym} 360 370 0 1 {name=l23 lab=XN}
C {lab_pin.sym} 360 340 0 1 {name=l24 lab=SN}
T {bypass of M3N, on only when the
inputs are far apart (SP - SN small)} 380 380 0 0 0.2 0.2 {}

T {P pair and tail} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 l=1u w=25u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=PDN}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=SP}
T {400 um2 for flicker noise, W/L 400
for weak inversion,
well at source} 740 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MP2 l=1u w=25u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l29 lab=SP}
C {lab_pin.sym} 920 0 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 960 30 0 1 {name=l31 lab=PDP}
C {lab_pin.sym} 960 0 0 1 {name=l32 lab=SP}
T {matches MP1} 980 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 180 0 0 {name=M3P l=4u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l33 lab=XP}
C {lab_pin.sym} 680 180 0 0 {name=l34 lab=VB2}
C {lab_pin.sym} 720 210 0 1 {name=l35 lab=SP}
C {lab_pin.sym} 720 180 0 1 {name=l36 lab=XP}
T {W/L 7/4 aligns the P ramp
with the N ramp (gm sweep)} 740 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 340 0 0 {name=M2P l=4u w=1.86u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 340 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 720 340 0 1 {name=l40 lab=VDD}
T {10 units of 1.86/4: 18.6 uA, P plateau
within 1.2 % of the N plateau (gm sweep)} 740 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 180 0 0 {name=MKP l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 150 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 180 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 960 210 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 960 180 0 1 {name=l44 lab=VDD}
T {keeper, 0.25 uA} 980 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 340 0 0 {name=MBYP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 310 0 1 {name=l45 lab=XP}
C {lab_pin.sym} 920 340 0 0 {name=l46 lab=BYP}
C {lab_pin.sym} 960 370 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 960 340 0 1 {name=l48 lab=VSS}
T {bypass of M3P, large inputs only} 980 380 0 0 0.2 0.2 {}

T {Followers: SP drives the N tail, SN drives the P tail} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MF1 l=2.5u w=20u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l50 lab=SP}
C {lab_pin.sym} 120 630 0 1 {name=l51 lab=F1}
C {lab_pin.sym} 120 600 0 1 {name=l52 lab=VSS}
T {weak inversion like MN1, 2 uA + I_R} 140 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 760 0 0 {name=MF1S l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l53 lab=F1}
C {lab_pin.sym} 80 760 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 120 790 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 120 760 0 1 {name=l56 lab=VSS}
T {unit, 2 uA} 140 800 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 600 0 0 {name=MF2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l58 lab=F1}
C {lab_pin.sym} 360 630 0 1 {name=l59 lab=BYN}
C {lab_pin.sym} 360 600 0 1 {name=l60 lab=VSS}
T {W/L 1/2: bypass off for equal inputs} 380 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 760 0 0 {name=MF2S l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 730 0 1 {name=l61 lab=BYN}
C {lab_pin.sym} 320 760 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 360 790 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 360 760 0 1 {name=l64 lab=VSS}
T {unit, 2 uA} 380 800 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MG1 l=1u w=25u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l65 lab=G1}
C {lab_pin.sym} 680 600 0 0 {name=l66 lab=SN}
C {lab_pin.sym} 720 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l68 lab=G1}
T {weak inversion like MP1, well at source} 740 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 760 0 0 {name=MG1S l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 680 760 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 720 790 0 1 {name=l71 lab=G1}
C {lab_pin.sym} 720 760 0 1 {name=l72 lab=VDD}
T {unit, 2 uA} 740 800 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 600 0 0 {name=MG2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 1 {name=l73 lab=BYP}
C {lab_pin.sym} 920 600 0 0 {name=l74 lab=G1}
C {lab_pin.sym} 960 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 960 600 0 1 {name=l76 lab=VDD}
T {well at VDD: body effect adds the bypass shift} 980 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 760 0 0 {name=MG2S l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 730 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 920 760 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 960 790 0 1 {name=l79 lab=BYP}
C {lab_pin.sym} 960 760 0 1 {name=l80 lab=VDD}
T {unit, 2 uA} 980 800 0 0 0.2 0.2 {}

T {Power-down pulls} 1200 480 0 0 0.3 0.3 {}
T {Each follower output is pulled to the rail that turns its own
follower off, so no pull fights a follower while the bias is down.} 1200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MPU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1320 630 0 1 {name=l83 lab=VB1}
C {lab_pin.sym} 1320 600 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MPU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1520 630 0 1 {name=l87 lab=BYN}
C {lab_pin.sym} 1520 600 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 760 0 0 {name=MPD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l89 lab=VB2}
C {lab_pin.sym} 1280 760 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1320 790 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 760 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 760 0 0 {name=MPD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l93 lab=BYP}
C {lab_pin.sym} 1480 760 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 1520 790 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 760 0 1 {name=l96 lab=VSS}
T {minimum pulls} 1340 800 0 0 0.2 0.2 {}

T {Estimated wire loads, dropped for LVS} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1300 -30 0 1 {name=l97 lab=SN}
C {lab_pin.sym} 1300 30 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 0 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1420 -30 0 1 {name=l99 lab=SP}
C {lab_pin.sym} 1420 30 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 0 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1540 -30 0 1 {name=l101 lab=NDP}
C {lab_pin.sym} 1540 30 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1660 0 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1660 -30 0 1 {name=l103 lab=NDN}
C {lab_pin.sym} 1660 30 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 180 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1300 150 0 1 {name=l105 lab=PDP}
C {lab_pin.sym} 1300 210 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 180 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1420 150 0 1 {name=l107 lab=PDN}
C {lab_pin.sym} 1420 210 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 180 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1540 150 0 1 {name=l109 lab=INP}
C {lab_pin.sym} 1540 210 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1660 180 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1660 150 0 1 {name=l111 lab=INN}
C {lab_pin.sym} 1660 210 0 1 {name=l112 lab=VSS}
T {Supply-tracking level shift} 1800 480 0 0 0.3 0.3 {}
T {Each follower adds I_R x 215 um of rhigh to its VGS, with I_R = (VDD - Vrep) / RR1. Vrep is a replica of
both series devices at their ramp density plus one weak-inversion drop, so both ramps move with VDD
and with the series devices' thresholds over process and temperature.} 1800 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 620 0 0 {name=RF1 w=0.5e-6 l=215e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 590 0 1 {name=l201 lab=F1}
C {lab_pin.sym} 1800 650 0 1 {name=l202 lab=VB1}
T {N shift, 0.8 x RR1} 1830 630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2050 620 0 0 {name=MFN1 l=4u w=1.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 590 0 1 {name=l203 lab=VB1}
C {lab_pin.sym} 2030 620 0 0 {name=l204 lab=RN}
C {lab_pin.sym} 2070 650 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2070 620 0 1 {name=l206 lab=VSS}
T {copy of MRN} 2090 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2300 620 0 0 {name=MFC1 l=4u w=1.86u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 590 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2280 620 0 0 {name=l208 lab=VBP}
C {lab_pin.sym} 2320 650 0 1 {name=l209 lab=VB1}
C {lab_pin.sym} 2320 620 0 1 {name=l210 lab=VDD}
T {unit back: I_R alone in RF1} 2340 660 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2550 620 0 0 {name=RG1 w=0.5e-6 l=215e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 590 0 1 {name=l211 lab=VB2}
C {lab_pin.sym} 2550 650 0 1 {name=l212 lab=G1}
T {P shift, 0.8 x RR1} 2580 630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 620 0 0 {name=MGP1 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 590 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2780 620 0 0 {name=l214 lab=RP}
C {lab_pin.sym} 2820 650 0 1 {name=l215 lab=VB2}
C {lab_pin.sym} 2820 620 0 1 {name=l216 lab=VDD}
T {copy of MRP} 2840 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3050 620 0 0 {name=MGC1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 590 0 1 {name=l217 lab=VB2}
C {lab_pin.sym} 3030 620 0 0 {name=l218 lab=VBN}
C {lab_pin.sym} 3070 650 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 3070 620 0 1 {name=l220 lab=VSS}
T {unit back: I_R alone in RG1} 3090 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 880 0 0 {name=MRP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1780 880 0 0 {name=l222 lab=RP}
C {lab_pin.sym} 1820 910 0 1 {name=l223 lab=RP}
C {lab_pin.sym} 1820 880 0 1 {name=l224 lab=VDD}
T {M3P replica at ramp density} 1840 920 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2050 880 0 0 {name=MRPB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 850 0 1 {name=l225 lab=RP}
C {lab_pin.sym} 2030 880 0 0 {name=l226 lab=VBN}
C {lab_pin.sym} 2070 910 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2070 880 0 1 {name=l228 lab=VSS}
T {unit: fixed density in MRP} 2090 920 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2300 880 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 850 0 1 {name=l229 lab=RP}
C {lab_pin.sym} 2280 880 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 2320 910 0 1 {name=l231 lab=RS}
C {lab_pin.sym} 2320 880 0 1 {name=l232 lab=VDD}
T {opens in power-down} 2340 920 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2550 880 0 0 {name=MXD l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 850 0 1 {name=l233 lab=RS}
C {lab_pin.sym} 2530 880 0 0 {name=l234 lab=RS}
C {lab_pin.sym} 2570 910 0 1 {name=l235 lab=RD}
C {lab_pin.sym} 2570 880 0 1 {name=l236 lab=VSS}
T {weak inversion: sets the temperature slope} 2590 920 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2800 880 0 0 {name=RR1 w=0.5e-6 l=270e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 850 0 1 {name=l237 lab=RD}
C {lab_pin.sym} 2800 910 0 1 {name=l238 lab=RN}
T {I_R = (VDD - Vrep) / RR1} 2830 890 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3050 880 0 0 {name=MRN l=4u w=1.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 850 0 1 {name=l239 lab=RN}
C {lab_pin.sym} 3030 880 0 0 {name=l240 lab=RN}
C {lab_pin.sym} 3070 910 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 3070 880 0 1 {name=l242 lab=VSS}
T {M3N replica at ramp density} 3090 920 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1140 0 0 {name=MRNB l=4u w=1.86u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1780 1140 0 0 {name=l244 lab=VBP}
C {lab_pin.sym} 1820 1170 0 1 {name=l245 lab=RN}
C {lab_pin.sym} 1820 1140 0 1 {name=l246 lab=VDD}
T {unit: fixed density in MRN} 1840 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2050 1140 0 0 {name=MPUR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 1110 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2030 1140 0 0 {name=l248 lab=EN}
C {lab_pin.sym} 2070 1170 0 1 {name=l249 lab=RP}
C {lab_pin.sym} 2070 1140 0 1 {name=l250 lab=VDD}
T {pull: MRP copies off} 2090 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1140 0 0 {name=MPDR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1110 0 1 {name=l251 lab=RN}
C {lab_pin.sym} 2280 1140 0 0 {name=l252 lab=ENB}
C {lab_pin.sym} 2320 1170 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2320 1140 0 1 {name=l254 lab=VSS}
T {pull: MRN copies off} 2340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1800 1270 0 1 {name=l300 lab=F1}
C {lab_pin.sym} 1800 1330 0 1 {name=l301 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 1300 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1920 1270 0 1 {name=l302 lab=G1}
C {lab_pin.sym} 1920 1330 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 1300 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2040 1270 0 1 {name=l304 lab=RP}
C {lab_pin.sym} 2040 1330 0 1 {name=l305 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 1300 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2160 1270 0 1 {name=l306 lab=RN}
C {lab_pin.sym} 2160 1330 0 1 {name=l307 lab=VSS}
T {wire loads of the level-shift nodes} 1800 1220 0 0 0.2 0.2 {}
