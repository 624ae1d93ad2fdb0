v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_summing  -  folded cascode summing both pairs} 0 -480 0 0 0.4 0.4 {}
T {The top sources are regulated so that each cascode carries 6 uA at any common mode.
The bottom mirror then absorbs the P pair's current, and the output branch stays put.} 0 -440 0 0 0.25 0.25 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=NDP}
C {ipin.sym} 40 -370 0 0 {name=p2 lab=NDN}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=PDP}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=PDN}
C {opin.sym} 240 -280 0 0 {name=p5 lab=OP}
C {opin.sym} 240 -250 0 0 {name=p6 lab=ON}
C {ipin.sym} 40 -220 0 0 {name=p7 lab=VBNC}
C {ipin.sym} 40 -190 0 0 {name=p8 lab=VBP}
C {ipin.sym} 40 -160 0 0 {name=p9 lab=VBPC}
C {opin.sym} 240 -130 0 0 {name=p12 lab=VT}
C {ipin.sym} 40 -130 0 0 {name=p13 lab=VTG}
C {opin.sym} 240 -100 0 0 {name=p14 lab=L2}
C {ipin.sym} 40 -100 0 0 {name=p15 lab=L2G}
C {iopin.sym} 40 -70 0 0 {name=p10 lab=VDD}
C {iopin.sym} 40 -40 0 0 {name=p11 lab=VSS}
T {Top sources, N pair folds in here} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 40 0 0 {name=MT1 l=14u w=6.3u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=VTG}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=NDN}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VDD}
T {10 units: 6 uA branch plus up to 8.6 uA
of the N pair at 0.3 V from VDD, 880 um2
and long L for flicker noise. An even count
lets two rows hold both common-centroid} 140 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 40 0 0 {name=MT2 l=14u w=6.3u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 10 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 40 0 0 {name=l6 lab=VTG}
C {lab_pin.sym} 360 70 0 1 {name=l7 lab=NDP}
C {lab_pin.sym} 360 40 0 1 {name=l8 lab=VDD}
T {matches MT1} 380 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MC1 l=1u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=NDN}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=L2}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VDD}
T {3 units at 6 uA, replica MRC
runs one unit at 2 uA} 140 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 200 0 0 {name=MC2 l=1u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l13 lab=NDP}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 360 230 0 1 {name=l15 lab=OP}
C {lab_pin.sym} 360 200 0 1 {name=l16 lab=VDD}
T {matches MC1} 380 240 0 0 0.2 0.2 {}

T {Bottom cascoded mirror, P pair folds in here} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=L2}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=VBNC}
C {lab_pin.sym} 120 430 0 1 {name=l19 lab=PDN}
C {lab_pin.sym} 120 400 0 1 {name=l20 lab=VSS}
T {sets PDN 0.25 V from VBNC: P pair
keeps 0.18 V of drain at ff_hot} 140 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l21 lab=ON}
C {lab_pin.sym} 320 400 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 360 430 0 1 {name=l23 lab=PDP}
C {lab_pin.sym} 360 400 0 1 {name=l24 lab=VSS}
T {matches MC3} 380 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 560 0 0 {name=MB1 l=9u w=21.5u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l25 lab=PDN}
C {lab_pin.sym} 80 560 0 0 {name=l26 lab=L2G}
C {lab_pin.sym} 120 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 560 0 1 {name=l28 lab=VSS}
T {10 units, up to 25 uA at 0.24 V of drain
with the doubled P tail. The headroom fixes
W/L at 24, so only area lowers their flicker
noise: 1935 um2, L cut from 11.3 um to keep it} 140 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 560 0 0 {name=MB2 l=9u w=21.5u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 530 0 1 {name=l29 lab=PDP}
C {lab_pin.sym} 320 560 0 0 {name=l30 lab=L2G}
C {lab_pin.sym} 360 590 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 360 560 0 1 {name=l32 lab=VSS}
T {matches MB1} 380 600 0 0 0.2 0.2 {}

T {Branch current regulation} 600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 40 0 0 {name=MRT l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 40 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 720 70 0 1 {name=l35 lab=VREF}
C {lab_pin.sym} 720 40 0 1 {name=l36 lab=VDD}
T {unit, 2 uA} 740 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MRC l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=VREF}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 720 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l40 lab=VDD}
T {one unit of MC1: VREF is the
folding level at 6 uA} 740 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 40 0 0 {name=ML1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 40 0 0 {name=l42 lab=X}
C {lab_pin.sym} 960 70 0 1 {name=l43 lab=X}
C {lab_pin.sym} 960 40 0 1 {name=l44 lab=VDD}
T {mirror load} 980 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 40 0 0 {name=ML2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 10 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1160 40 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1200 70 0 1 {name=l47 lab=VT}
C {lab_pin.sym} 1200 40 0 1 {name=l48 lab=VDD}
T {matches ML1} 1220 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 200 0 0 {name=MS1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l49 lab=X}
C {lab_pin.sym} 920 200 0 0 {name=l50 lab=NDN}
C {lab_pin.sym} 960 230 0 1 {name=l51 lab=CS}
C {lab_pin.sym} 960 200 0 1 {name=l52 lab=VSS}
T {MS1 and MS2 average both folding
nodes. L of 8 um lowers the loop's gain,
so it crosses below the pole that the
output gate adds at NDP (62 deg at ff_hot)} 980 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=MS2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l53 lab=X}
C {lab_pin.sym} 1160 200 0 0 {name=l54 lab=NDP}
C {lab_pin.sym} 1200 230 0 1 {name=l55 lab=CS}
C {lab_pin.sym} 1200 200 0 1 {name=l56 lab=VSS}
T {matches MS1} 1220 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1420 200 0 0 {name=MS3 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 170 0 1 {name=l57 lab=VT}
C {lab_pin.sym} 1400 200 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 1440 230 0 1 {name=l59 lab=CS}
C {lab_pin.sym} 1440 200 0 1 {name=l60 lab=VSS}
T {twice MS1} 1460 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1180 360 0 0 {name=MST l=5u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 330 0 1 {name=l61 lab=CS}
C {lab_pin.sym} 1160 360 0 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 1200 390 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1200 360 0 1 {name=l64 lab=VSS}
T {two copies of M6 in sikrail_bias, 4 uA:
VT leaves VDD within 1.5 us of release
across the top sources' 5 pF of gate} 1220 400 0 0 0.2 0.2 {}

T {The regulation loop is compensated by the gate capacitance of MT1 and MT2 on VTG.} 600 480 0 0 0.2 0.2 {}
T {VT and VTG, and L2 and L2G, are joined outside the cell (sikrail, through sikrail_core),
so that the loops testbench can break the source regulation and the bottom mirror.} 600 510 0 0 0.2 0.2 {}

T {Coupling of the output gates} 600 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 660 0 0 {name=CAB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 700 630 0 1 {name=l65 lab=OP}
C {lab_pin.sym} 700 690 0 1 {name=l66 lab=ON}
T {3.7 pF ties OP to ON at the crossover, so a
current folded into either node sees the same
Miller capacitance} 720 700 0 0 0.2 0.2 {}

T {Bottom mirror compensation} 600 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CL2 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l67 lab=L2C}
C {lab_pin.sym} 700 930 0 1 {name=l68 lab=VSS}
T {5.8 pF through 8.6 kOhm on L2 beside the sinks' 10 pF of gate. The mirror's own loop
(MB1 into PDN, MC3 back to L2) then crosses below the pole at PDN, and the zero
at 3.2 MHz gives back the phase there and the main loop's doublet above it} 720 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RL2 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 1 {name=l69 lab=L2}
C {lab_pin.sym} 1500 930 0 1 {name=l70 lab=L2C}

