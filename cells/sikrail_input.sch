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

C {sg13g2_pr/sg13_hv_nmos.sym} 100 180 0 0 {name=M3N l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 80 180 0 0 {name=l10 lab=VB1}
C {lab_pin.sym} 120 210 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 120 180 0 1 {name=l12 lab=VSS}
T {2 x W/L 1/2 sets the N ramp slope
against the P ramp (gm sweep)} 140 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 340 0 0 {name=M2N l=4u w=2u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 80 340 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l16 lab=VSS}
T {17 units: 34 uA N tail, N plateau
between the P plateau's at ss_cold
and ss_hot (gm sweep)} 140 380 0 0 0.2 0.2 {}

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
T {Wells at internal nodes and their junction to the substrate, from the drawn wells at the least reverse bias
from 0.3 V to VDD - 0.3 V (tt), with the NWell junction of the kit's isolbox (0.070 fF/um2 and 0.47 fF/um at 0 V):
SP (MP1, MP2) 3075 um2, 244 um, 224 fF; G1 (MG1) 299 um2, 81 um, 45 fF; XP (M3P) 108 um2, 42 um, 20 fF;
SN (MBYN) 54 um2, 30 um, 18 fF. Magic extracts no well junction, so the capacitors sit in sikrail_opamp,
on this cell's nets by name, and reach the schematic and the extracted stage alike.} 1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 l=1.35u w=37u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=PDN}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=SP}
T {800 um2 for flicker noise at 105 C,
W/L 440 keeps weak inversion,
well at source} 740 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MP2 l=1.35u w=37u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l29 lab=SP}
C {lab_pin.sym} 920 0 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 960 30 0 1 {name=l31 lab=PDP}
C {lab_pin.sym} 960 0 0 1 {name=l32 lab=SP}
T {matches MP1} 980 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 180 0 0 {name=M3P l=4u w=7u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l33 lab=XP}
C {lab_pin.sym} 680 180 0 0 {name=l34 lab=VB2}
C {lab_pin.sym} 720 210 0 1 {name=l35 lab=SP}
C {lab_pin.sym} 720 180 0 1 {name=l36 lab=XP}
T {2 x W/L 7/4 aligns the P ramp
with the N ramp (gm sweep)} 740 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 340 0 0 {name=M2P l=4u w=1.86u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 340 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 720 340 0 1 {name=l40 lab=VDD}
T {20 units of 1.86/4: 37 uA, P plateau
level with the N plateau (gm sweep)} 740 380 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MF1 l=2.5u w=5u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l50 lab=SP}
C {lab_pin.sym} 120 630 0 1 {name=l51 lab=F1}
C {lab_pin.sym} 120 600 0 1 {name=l52 lab=VSS}
T {2 uA + I_R, narrowed with the doubled
tails: the N ramp starts later, which
trims the hand-over hump at ss_cold} 140 640 0 0 0.2 0.2 {}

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

C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MG1 l=1u w=12.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l65 lab=G1}
C {lab_pin.sym} 680 600 0 0 {name=l66 lab=SN}
C {lab_pin.sym} 720 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l68 lab=G1}
T {halved with the doubled tails to
keep MP1's density, well at source} 740 640 0 0 0.2 0.2 {}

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

T {Supply-tracking level shift} 1800 480 0 0 0.3 0.3 {}
T {Each follower adds I_R x 216 um of rhigh to its VGS, with I_R = (VDD - Vrep) / RR1. Vrep is a replica of
both series devices at their ramp density plus one weak-inversion drop, so both ramps move with VDD
and with the series devices' thresholds over process and temperature.} 1800 510 0 0 0.2 0.2 {}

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

T {Level-shift resistors in 13.5 um units} 1800 1440 0 0 0.3 0.3 {}
T {The three resistors are drawn side by side from one unit, so RF1/RR1 and RG1/RR1 match.} 1800 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1560 0 0 {name=RF1_1 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1530 0 1 {name=l400 lab=F1}
C {lab_pin.sym} 1800 1590 0 1 {name=l401 lab=rf1_1}
C {sg13g2_pr/rhigh.sym} 1880 1560 0 0 {name=RF1_2 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1530 0 1 {name=l402 lab=rf1_1}
C {lab_pin.sym} 1880 1590 0 1 {name=l403 lab=rf1_2}
C {sg13g2_pr/rhigh.sym} 1960 1560 0 0 {name=RF1_3 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1530 0 1 {name=l404 lab=rf1_2}
C {lab_pin.sym} 1960 1590 0 1 {name=l405 lab=rf1_3}
C {sg13g2_pr/rhigh.sym} 2040 1560 0 0 {name=RF1_4 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1530 0 1 {name=l406 lab=rf1_3}
C {lab_pin.sym} 2040 1590 0 1 {name=l407 lab=rf1_4}
C {sg13g2_pr/rhigh.sym} 2120 1560 0 0 {name=RF1_5 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l408 lab=rf1_4}
C {lab_pin.sym} 2120 1590 0 1 {name=l409 lab=rf1_5}
C {sg13g2_pr/rhigh.sym} 2200 1560 0 0 {name=RF1_6 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1530 0 1 {name=l410 lab=rf1_5}
C {lab_pin.sym} 2200 1590 0 1 {name=l411 lab=rf1_6}
C {sg13g2_pr/rhigh.sym} 2280 1560 0 0 {name=RF1_7 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1530 0 1 {name=l412 lab=rf1_6}
C {lab_pin.sym} 2280 1590 0 1 {name=l413 lab=rf1_7}
C {sg13g2_pr/rhigh.sym} 2360 1560 0 0 {name=RF1_8 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 1530 0 1 {name=l414 lab=rf1_7}
C {lab_pin.sym} 2360 1590 0 1 {name=l415 lab=rf1_8}
C {sg13g2_pr/rhigh.sym} 2440 1560 0 0 {name=RF1_9 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1530 0 1 {name=l416 lab=rf1_8}
C {lab_pin.sym} 2440 1590 0 1 {name=l417 lab=rf1_9}
C {sg13g2_pr/rhigh.sym} 2520 1560 0 0 {name=RF1_10 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1530 0 1 {name=l418 lab=rf1_9}
C {lab_pin.sym} 2520 1590 0 1 {name=l419 lab=rf1_10}
C {sg13g2_pr/rhigh.sym} 2600 1560 0 0 {name=RF1_11 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1530 0 1 {name=l420 lab=rf1_10}
C {lab_pin.sym} 2600 1590 0 1 {name=l421 lab=rf1_11}
C {sg13g2_pr/rhigh.sym} 2680 1560 0 0 {name=RF1_12 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 1530 0 1 {name=l422 lab=rf1_11}
C {lab_pin.sym} 2680 1590 0 1 {name=l423 lab=rf1_12}
C {sg13g2_pr/rhigh.sym} 2760 1560 0 0 {name=RF1_13 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 1530 0 1 {name=l424 lab=rf1_12}
C {lab_pin.sym} 2760 1590 0 1 {name=l425 lab=rf1_13}
C {sg13g2_pr/rhigh.sym} 2840 1560 0 0 {name=RF1_14 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 1530 0 1 {name=l426 lab=rf1_13}
C {lab_pin.sym} 2840 1590 0 1 {name=l427 lab=rf1_14}
C {sg13g2_pr/rhigh.sym} 2920 1560 0 0 {name=RF1_15 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 1530 0 1 {name=l428 lab=rf1_14}
C {lab_pin.sym} 2920 1590 0 1 {name=l429 lab=rf1_15}
C {sg13g2_pr/rhigh.sym} 3000 1560 0 0 {name=RF1_16 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1530 0 1 {name=l430 lab=rf1_15}
C {lab_pin.sym} 3000 1590 0 1 {name=l431 lab=VB1}
T {N shift, 16 units: 0.8 x RR1} 1800 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1720 0 0 {name=RG1_1 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1690 0 1 {name=l432 lab=VB2}
C {lab_pin.sym} 1800 1750 0 1 {name=l433 lab=rg1_1}
C {sg13g2_pr/rhigh.sym} 1880 1720 0 0 {name=RG1_2 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1690 0 1 {name=l434 lab=rg1_1}
C {lab_pin.sym} 1880 1750 0 1 {name=l435 lab=rg1_2}
C {sg13g2_pr/rhigh.sym} 1960 1720 0 0 {name=RG1_3 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1690 0 1 {name=l436 lab=rg1_2}
C {lab_pin.sym} 1960 1750 0 1 {name=l437 lab=rg1_3}
C {sg13g2_pr/rhigh.sym} 2040 1720 0 0 {name=RG1_4 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1690 0 1 {name=l438 lab=rg1_3}
C {lab_pin.sym} 2040 1750 0 1 {name=l439 lab=rg1_4}
C {sg13g2_pr/rhigh.sym} 2120 1720 0 0 {name=RG1_5 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1690 0 1 {name=l440 lab=rg1_4}
C {lab_pin.sym} 2120 1750 0 1 {name=l441 lab=rg1_5}
C {sg13g2_pr/rhigh.sym} 2200 1720 0 0 {name=RG1_6 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1690 0 1 {name=l442 lab=rg1_5}
C {lab_pin.sym} 2200 1750 0 1 {name=l443 lab=rg1_6}
C {sg13g2_pr/rhigh.sym} 2280 1720 0 0 {name=RG1_7 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1690 0 1 {name=l444 lab=rg1_6}
C {lab_pin.sym} 2280 1750 0 1 {name=l445 lab=rg1_7}
C {sg13g2_pr/rhigh.sym} 2360 1720 0 0 {name=RG1_8 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 1690 0 1 {name=l446 lab=rg1_7}
C {lab_pin.sym} 2360 1750 0 1 {name=l447 lab=rg1_8}
C {sg13g2_pr/rhigh.sym} 2440 1720 0 0 {name=RG1_9 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1690 0 1 {name=l448 lab=rg1_8}
C {lab_pin.sym} 2440 1750 0 1 {name=l449 lab=rg1_9}
C {sg13g2_pr/rhigh.sym} 2520 1720 0 0 {name=RG1_10 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1690 0 1 {name=l450 lab=rg1_9}
C {lab_pin.sym} 2520 1750 0 1 {name=l451 lab=rg1_10}
C {sg13g2_pr/rhigh.sym} 2600 1720 0 0 {name=RG1_11 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1690 0 1 {name=l452 lab=rg1_10}
C {lab_pin.sym} 2600 1750 0 1 {name=l453 lab=rg1_11}
C {sg13g2_pr/rhigh.sym} 2680 1720 0 0 {name=RG1_12 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 1690 0 1 {name=l454 lab=rg1_11}
C {lab_pin.sym} 2680 1750 0 1 {name=l455 lab=rg1_12}
C {sg13g2_pr/rhigh.sym} 2760 1720 0 0 {name=RG1_13 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 1690 0 1 {name=l456 lab=rg1_12}
C {lab_pin.sym} 2760 1750 0 1 {name=l457 lab=rg1_13}
C {sg13g2_pr/rhigh.sym} 2840 1720 0 0 {name=RG1_14 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 1690 0 1 {name=l458 lab=rg1_13}
C {lab_pin.sym} 2840 1750 0 1 {name=l459 lab=rg1_14}
C {sg13g2_pr/rhigh.sym} 2920 1720 0 0 {name=RG1_15 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 1690 0 1 {name=l460 lab=rg1_14}
C {lab_pin.sym} 2920 1750 0 1 {name=l461 lab=rg1_15}
C {sg13g2_pr/rhigh.sym} 3000 1720 0 0 {name=RG1_16 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1690 0 1 {name=l462 lab=rg1_15}
C {lab_pin.sym} 3000 1750 0 1 {name=l463 lab=G1}
T {P shift, 16 units: 0.8 x RR1} 1800 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1880 0 0 {name=RR1_1 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1850 0 1 {name=l464 lab=RD}
C {lab_pin.sym} 1800 1910 0 1 {name=l465 lab=rr1_1}
C {sg13g2_pr/rhigh.sym} 1880 1880 0 0 {name=RR1_2 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1850 0 1 {name=l466 lab=rr1_1}
C {lab_pin.sym} 1880 1910 0 1 {name=l467 lab=rr1_2}
C {sg13g2_pr/rhigh.sym} 1960 1880 0 0 {name=RR1_3 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1850 0 1 {name=l468 lab=rr1_2}
C {lab_pin.sym} 1960 1910 0 1 {name=l469 lab=rr1_3}
C {sg13g2_pr/rhigh.sym} 2040 1880 0 0 {name=RR1_4 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1850 0 1 {name=l470 lab=rr1_3}
C {lab_pin.sym} 2040 1910 0 1 {name=l471 lab=rr1_4}
C {sg13g2_pr/rhigh.sym} 2120 1880 0 0 {name=RR1_5 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1850 0 1 {name=l472 lab=rr1_4}
C {lab_pin.sym} 2120 1910 0 1 {name=l473 lab=rr1_5}
C {sg13g2_pr/rhigh.sym} 2200 1880 0 0 {name=RR1_6 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1850 0 1 {name=l474 lab=rr1_5}
C {lab_pin.sym} 2200 1910 0 1 {name=l475 lab=rr1_6}
C {sg13g2_pr/rhigh.sym} 2280 1880 0 0 {name=RR1_7 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1850 0 1 {name=l476 lab=rr1_6}
C {lab_pin.sym} 2280 1910 0 1 {name=l477 lab=rr1_7}
C {sg13g2_pr/rhigh.sym} 2360 1880 0 0 {name=RR1_8 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 1850 0 1 {name=l478 lab=rr1_7}
C {lab_pin.sym} 2360 1910 0 1 {name=l479 lab=rr1_8}
C {sg13g2_pr/rhigh.sym} 2440 1880 0 0 {name=RR1_9 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1850 0 1 {name=l480 lab=rr1_8}
C {lab_pin.sym} 2440 1910 0 1 {name=l481 lab=rr1_9}
C {sg13g2_pr/rhigh.sym} 2520 1880 0 0 {name=RR1_10 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1850 0 1 {name=l482 lab=rr1_9}
C {lab_pin.sym} 2520 1910 0 1 {name=l483 lab=rr1_10}
C {sg13g2_pr/rhigh.sym} 2600 1880 0 0 {name=RR1_11 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1850 0 1 {name=l484 lab=rr1_10}
C {lab_pin.sym} 2600 1910 0 1 {name=l485 lab=rr1_11}
C {sg13g2_pr/rhigh.sym} 2680 1880 0 0 {name=RR1_12 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 1850 0 1 {name=l486 lab=rr1_11}
C {lab_pin.sym} 2680 1910 0 1 {name=l487 lab=rr1_12}
C {sg13g2_pr/rhigh.sym} 2760 1880 0 0 {name=RR1_13 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 1850 0 1 {name=l488 lab=rr1_12}
C {lab_pin.sym} 2760 1910 0 1 {name=l489 lab=rr1_13}
C {sg13g2_pr/rhigh.sym} 2840 1880 0 0 {name=RR1_14 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 1850 0 1 {name=l490 lab=rr1_13}
C {lab_pin.sym} 2840 1910 0 1 {name=l491 lab=rr1_14}
C {sg13g2_pr/rhigh.sym} 2920 1880 0 0 {name=RR1_15 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 1850 0 1 {name=l492 lab=rr1_14}
C {lab_pin.sym} 2920 1910 0 1 {name=l493 lab=rr1_15}
C {sg13g2_pr/rhigh.sym} 3000 1880 0 0 {name=RR1_16 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1850 0 1 {name=l494 lab=rr1_15}
C {lab_pin.sym} 3000 1910 0 1 {name=l495 lab=rr1_16}
C {sg13g2_pr/rhigh.sym} 3080 1880 0 0 {name=RR1_17 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 1850 0 1 {name=l496 lab=rr1_16}
C {lab_pin.sym} 3080 1910 0 1 {name=l497 lab=rr1_17}
C {sg13g2_pr/rhigh.sym} 3160 1880 0 0 {name=RR1_18 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3160 1850 0 1 {name=l498 lab=rr1_17}
C {lab_pin.sym} 3160 1910 0 1 {name=l499 lab=rr1_18}
C {sg13g2_pr/rhigh.sym} 3240 1880 0 0 {name=RR1_19 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 1850 0 1 {name=l500 lab=rr1_18}
C {lab_pin.sym} 3240 1910 0 1 {name=l501 lab=rr1_19}
C {sg13g2_pr/rhigh.sym} 3320 1880 0 0 {name=RR1_20 w=0.5e-6 l=13.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3320 1850 0 1 {name=l502 lab=rr1_19}
C {lab_pin.sym} 3320 1910 0 1 {name=l503 lab=RN}
T {I_R = (VDD - Vrep) / RR1, 20 units} 1800 1930 0 0 0.2 0.2 {}
