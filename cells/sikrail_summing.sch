v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_summing  -  folded cascode summing both pairs} 0 -480 0 0 0.4 0.4 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=NDP}
C {ipin.sym} 40 -370 0 0 {name=p2 lab=NDN}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=PDP}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=PDN}
C {opin.sym} 240 -400 0 0 {name=p5 lab=OP}
C {opin.sym} 240 -370 0 0 {name=p6 lab=ON}
C {ipin.sym} 40 -280 0 0 {name=p7 lab=VBNC}
C {ipin.sym} 40 -250 0 0 {name=p8 lab=VBP}
C {ipin.sym} 40 -220 0 0 {name=p9 lab=VBPC}
C {ipin.sym} 40 -190 0 0 {name=p10 lab=VABP}
C {ipin.sym} 40 -160 0 0 {name=p11 lab=VABN}
C {iopin.sym} 240 -340 0 0 {name=p12 lab=VDD}
C {iopin.sym} 240 -310 0 0 {name=p13 lab=VSS}

T {Top sources, N pair folds in here} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MT1 l=10u w=5u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=NDN}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {7 units: 14 uA, 8 for the pair and 6 for
the branch. 350 um2 and long L for flicker noise} 140 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=MT2 l=10u w=5u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=NDP}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
T {matches MT1} 380 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 160 0 0 {name=MC1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l9 lab=NDN}
C {lab_pin.sym} 80 160 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 120 190 0 1 {name=l11 lab=L1}
C {lab_pin.sym} 120 160 0 1 {name=l12 lab=VDD}
T {cascode, wide for low Vdsat} 140 200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 160 0 0 {name=MC2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l13 lab=NDP}
C {lab_pin.sym} 320 160 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 360 190 0 1 {name=l15 lab=OP}
C {lab_pin.sym} 360 160 0 1 {name=l16 lab=VDD}
T {matches MC1} 380 200 0 0 0.2 0.2 {}

T {Floating source of the mirror branch, replica of the class-AB pair} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MFP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=L1}
C {lab_pin.sym} 80 360 0 0 {name=l18 lab=VABP}
C {lab_pin.sym} 120 390 0 1 {name=l19 lab=L2}
C {lab_pin.sym} 120 360 0 1 {name=l20 lab=L1}
T {same as MABP in sikrail_output} 140 400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 360 0 0 {name=MFN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 330 0 1 {name=l21 lab=L1}
C {lab_pin.sym} 320 360 0 0 {name=l22 lab=VABN}
C {lab_pin.sym} 360 390 0 1 {name=l23 lab=L2}
C {lab_pin.sym} 360 360 0 1 {name=l24 lab=VSS}
T {same as MABN in sikrail_output} 380 400 0 0 0.2 0.2 {}

T {Bottom cascoded mirror, P pair folds in here} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 560 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l25 lab=L2}
C {lab_pin.sym} 80 560 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 120 590 0 1 {name=l27 lab=PDN}
C {lab_pin.sym} 120 560 0 1 {name=l28 lab=VSS}
T {cascode} 140 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 560 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 530 0 1 {name=l29 lab=ON}
C {lab_pin.sym} 320 560 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 360 590 0 1 {name=l31 lab=PDP}
C {lab_pin.sym} 360 560 0 1 {name=l32 lab=VSS}
T {matches MC3} 380 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 720 0 0 {name=MB1 l=10u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l33 lab=PDN}
C {lab_pin.sym} 80 720 0 0 {name=l34 lab=L2}
C {lab_pin.sym} 120 750 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 720 0 1 {name=l36 lab=VSS}
T {8 units: 16 uA, 10 for the pair and 6 for
the branch. 400 um2 and long L for flicker noise} 140 760 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 720 0 0 {name=MB2 l=10u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 690 0 1 {name=l37 lab=PDP}
C {lab_pin.sym} 320 720 0 0 {name=l38 lab=L2}
C {lab_pin.sym} 360 750 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 360 720 0 1 {name=l40 lab=VSS}
T {matches MB1} 380 760 0 0 0.2 0.2 {}

T {Estimated wire loads, dropped for LVS} 600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 1 {name=l41 lab=OP}
C {lab_pin.sym} 700 30 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 820 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 820 -30 0 1 {name=l43 lab=ON}
C {lab_pin.sym} 820 30 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 0 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 940 -30 0 1 {name=l45 lab=L1}
C {lab_pin.sym} 940 30 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 0 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1060 -30 0 1 {name=l47 lab=L2}
C {lab_pin.sym} 1060 30 0 1 {name=l48 lab=VSS}
