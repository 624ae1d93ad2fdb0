v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sikrail_fbstring  -  rppd gain string with TG taps and REF switch} 0 -700 0 0 0.4 0.4 {}
T {Any capacitor from a string node to REF or VSS adds lag at gain 2,
so the lead capacitor goes from OUT to the gain-2 tap and nowhere else.} 0 -660 0 0 0.25 0.25 {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=OUT}
C {iopin.sym} 40 -570 0 0 {name=p2 lab=FBN}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=REF}
C {ipin.sym} 40 -510 0 0 {name=p4 lab=EN}
C {ipin.sym} 240 -600 0 0 {name=p5 lab=TAP0}
C {ipin.sym} 240 -570 0 0 {name=p6 lab=TAP0B}
C {ipin.sym} 240 -540 0 0 {name=p7 lab=TAP1}
C {ipin.sym} 240 -510 0 0 {name=p8 lab=TAP1B}
C {ipin.sym} 240 -480 0 0 {name=p9 lab=TAP2}
C {ipin.sym} 240 -450 0 0 {name=p10 lab=TAP2B}
C {ipin.sym} 240 -420 0 0 {name=p11 lab=TAP3}
C {ipin.sym} 240 -390 0 0 {name=p12 lab=TAP3B}
C {iopin.sym} 40 -480 0 0 {name=p13 lab=VDD}
C {iopin.sym} 40 -450 0 0 {name=p14 lab=VSS}

T {String} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=R1 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 100 -220 0 1 {name=l2 lab=N1}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=R2 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -180 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 100 -120 0 1 {name=l4 lab=N2}
C {sg13g2_pr/rppd.sym} 100 -50 0 0 {name=R3 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -80 0 1 {name=l5 lab=N2}
C {lab_pin.sym} 100 -20 0 1 {name=l6 lab=N3}
C {sg13g2_pr/rppd.sym} 100 50 0 0 {name=R4 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 20 0 1 {name=l7 lab=N3}
C {lab_pin.sym} 100 80 0 1 {name=l8 lab=N4}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R5 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 1 {name=l9 lab=N4}
C {lab_pin.sym} 100 180 0 1 {name=l10 lab=N5}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=R6 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 1 {name=l11 lab=N5}
C {lab_pin.sym} 100 280 0 1 {name=l12 lab=N6}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=R7 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 320 0 1 {name=l13 lab=N6}
C {lab_pin.sym} 100 380 0 1 {name=l14 lab=N7}
C {sg13g2_pr/rppd.sym} 100 450 0 0 {name=R8 w=2e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 420 0 1 {name=l15 lab=N7}
C {lab_pin.sym} 100 480 0 1 {name=l16 lab=BOT}
T {R1 to R8 2u x 194u, 25.2 kOhm each:
201 kOhm, about 8 uA at gain 8 with OUT
at VDD/2. 2u wide because rppd carrying
DC has flicker noise, which falls with
area, and for about 0.08% sigma per unit} 140 -280 0 0 0.2 0.2 {}

T {REF switch} 300 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MREF l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l17 lab=BOT}
C {lab_pin.sym} 380 480 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 420 510 0 1 {name=l19 lab=REF}
C {lab_pin.sym} 420 480 0 1 {name=l20 lab=VSS}
T {40u/0.45u: 31 Ohm at ss, -40 C, 3.0 V,
so 0.08% of gain error at gain 8} 440 520 0 0 0.2 0.2 {}

T {Tap switches} 500 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN0 l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=FBN}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=TAP0}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP0 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=TAP0B}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=FBN}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
T {gain 1, 5u + 12u: at most 1.0 kOhm at ss, -40 C
and 1.2 kOhm at ss, 105 C over FBN 0 V to VDD,
inside the follower loop. The shared drain
of ng=2 faces FBN} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=FBN}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=TAP1}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=N4}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=N4}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=TAP1B}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=FBN}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=VDD}
T {gain 2, 4u + 10u: at most 1.4 kOhm at ss,
whose 4.6 nV/rtHz at 105 C adds to the
tap's noise at the inverting input} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=FBN}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=TAP2}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=N6}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=N6}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=TAP2B}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=FBN}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l45 lab=FBN}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=TAP3}
C {lab_pin.sym} 1520 -170 0 1 {name=l47 lab=N7}
C {lab_pin.sym} 1520 -200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 lab=N7}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=TAP3B}
C {lab_pin.sym} 1520 30 0 1 {name=l51 lab=FBN}
C {lab_pin.sym} 1520 0 0 1 {name=l52 lab=VDD}
T {gains 4 and 8, 1u + 2.5u: at most 5.6 kOhm at ss
beside taps of 38 and 22 kOhm, small at FBN
because no DC current flows} 1240 40 0 0 0.2 0.2 {}

T {Lead capacitor} 1800 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 0 0 {name=CLEAD model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 1 {name=l53 lab=N4}
C {lab_pin.sym} 1900 -170 0 1 {name=l54 lab=OUT}
T {38u square, 2.2 pF, three quarters of FBN's 2.9 pF
with the 800 um2 P inputs: matched at the gain-2 tap
it leaves a doublet in gain 4's feedback that slows its
large steps. Bottom plate on OUT, the low-impedance side} 1940 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CLEAD4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l90 lab=N6}
C {lab_pin.sym} 1900 130 0 1 {name=l91 lab=OUT}
T {20u square, 0.6 pF: lead for the gain-4 tap, where
FBN's pole falls near that gain's crossover. 0.4 pF
left gain 4 at 57 deg at ff_hot once the loop was
made faster, and 0.8 pF slows gain 4's large steps} 1940 140 0 0 0.2 0.2 {}
