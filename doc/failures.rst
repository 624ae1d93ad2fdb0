.. ===========================================================================
.. failures.rst  -  Design failures met and their fixes
.. ===========================================================================

Design failures
===============

Each failure below was met in simulation while the first cut was built. The
runs were at the typical corner unless a corner is named.

1 Cross-coupled tail control latched off near the rails
-------------------------------------------------------

With the N tail's series device driven from the P pair's common source and
the P tail's from the N pair's, both tail currents collapsed above 2.85 V of
common mode. Once the P tail was pinched by its own series device, the P
common source floated, the N tail's control fell with it, and the N tail
turned off too. That state was stable.

Fix: a 0.25 uA keeper on each common source (MKN, MKP in sikrail_input)
holds it defined while its tail is pinched, so the opposite control stays
valid. The follower shifts were set so that each series device never pinches
its own tail before the other pair has taken over.

2 Power-down current of 40 uA
-----------------------------

The first power-down pulls drove the follower outputs VB1 and BYN to VSS and
VB2 and BYP to VDD. The followers themselves were still conducting from the
floating common sources, so each pull fought a follower.

Fix: each follower output is now pulled to the rail that turns its own
follower off (VB1 and BYN to VDD, VB2 and BYP to VSS). The op-amp alone then
draws 4.5 pA in power-down at tt and 1.5 nA at ff, 3.6 V, 105 C.

3 Phase margin of 50 degrees after the noise resizing
-----------------------------------------------------

Enlarging the folded-cascode sources and sinks to 350 and 400 um2 for
flicker noise loaded the folding nodes, and the follower's phase margin fell
from 61 to 50 degrees. A larger Miller capacitance alone brought it back
only to 57 degrees, because the right-half-plane zero of the Miller path
stayed.

Fix: an rppd resistor in series with each Miller capacitor (RZP, RZN in
sikrail_output) moves the zero into the left half-plane. At 3.9 kOhm the
margin was 64 degrees at tt but 52 degrees at ff_cold, where the output
pole is lowest against the unity-gain frequency. At 5.5 kOhm the worst
follower margin is 68 degrees at tt and 59 degrees at ff_hot.

4 Input noise of 58.6 nV/rtHz at 0.3 V
--------------------------------------

Near VSS only the P pair runs, and its two 200 um2 devices gave 58% of the
noise, leaving almost no margin at the typical corner and none hot.

Fix: the P pair was doubled to 400 um2 per device at the same length, which
keeps it in weak inversion. The figure fell to 46 nV/rtHz at 0.3 V, and the
gm flatness at tt improved from 6.8% to 6.0% because the P plateau rose
towards the N plateau.

5 Operating point lost in power-down
------------------------------------

The function bench's first operating point returned NaN on every node.
d_cosim's outputs are unknown before the first event, the dac bridges turned
that into VDDD/2, and the level shifters sat half-switched while most of the
op-amp's nodes were high-impedance.

Fix: unknown sequencer outputs now map to 0 V, the macro's off state, and
the two benches that run the sequencer add a 1 TOhm shunt on every node so
that gmin and source stepping converge.

6 Bench tables built from negative values
-----------------------------------------

The first offset deck gathered its values with compose, which read the list
of negative numbers as one arithmetic expression and wrote a single wrong
value. The benches now fill vectors made in the const plot before the loop.

7 Operating point lost at ff_cold
---------------------------------

The loop and noise benches failed at ff_cold with a singular matrix on the
internal nodes of the rppd resistors, after which gmin and source
stepping failed and the transient fallback ran out of time steps.

Fix: every sign-off bench but power-down adds a 1 TOhm shunt on each node
(rshunt), which keeps the operating point defined without loading any node
measurably. The power-down bench is left without it, so that its nanoamp
figure carries no shunt current.

8 Transconductance flatness over supply and corners
---------------------------------------------------

The first cut's P tail release was referenced to VDD and its N tail release
to VSS. Aligned at 3.3 V, they parted at 3.0 V (a hole, 28.8% deviation) and
at 3.6 V (a hump, 19.8%), and by more at the slow and fast corners. Three
attempts were made at the fix, each run with the gm bench at the typical
corner and then at ss_hot and ff_cold.

The first attempt replaced the N follower MF1 by a transfer of the P
headroom to VSS: a PMOS follower from SP drove a 500 kOhm rhigh resistor
from VDD, and its current, mirrored into a second 500 kOhm resistor at VB1
against a fixed current, set VB1 = K - (VDD - SP). The N release then
followed VDD by construction, but the unity transfer made the N ramp
steeper than the P ramp (1.35 to 2.4 V against 0.9 to 2.4 V), and the best
deviation found over the fixed current and the M3N width was 17.2 % at tt,
against 5.1 % with the follower. The follower's body effect had been giving
the N ramp a slope of about 0.8, which matched the P ramp.

The second attempt kept both followers and added an rhigh resistor in
series with each, carrying I_R = (VDD - VSG - VGS) / R from a replica branch
of one PMOS and one NMOS diode with R below them. The bypass gates still
followed VB1 and so turned on in normal operation, which was mended by
taking them from the follower source F1 (and G1) ahead of the resistor. The
replica diodes carried I_R alone, so their drops took a third of every
supply change: the shift grew 0.42 to 0.62 V from 3.0 to 3.6 V instead of
0.3 V per side. N50 moved 0.10 V per 0.3 V of supply against 0.26 V for
P50, and the separation N50 - P50 ran from 0.18 V (ff_hot) to 1.06 V
(ss_cold). The gm bench gave 38.3 % at tt and 45.0 % at 3.0 V.

Fix, the third attempt: each replica diode is a copy of its series device
at the series device's ramp density (MRN of M3N, MRP of M3P), held there by
a bias unit added at the replica node and taken back at the follower's
resistor, so that RF1 and RG1 carry I_R alone. A weak-inversion drop (MXD)
in the replica branch gives Vrep the temperature slope of the series
devices' thresholds. Before MXD was added, a scratch DC sweep of the tail
currents put the separation at +0.24 V at ss_cold and -0.33 V at ff_hot
(16.6 % worst, weighted tail sum). With it, the gm bench meets the row at
the five corners, at tt 3.0 and 3.6 V and at both crossings, worst 10.3 %
at ss_hot (``make review-gm``, schematic, doc/design_review.rst).

9 Summing branch current against common mode
--------------------------------------------

The first summing stage had fixed top sources of 14 uA and a bottom mirror
that followed the P pair, so the output branch carried 13.5 uA at 0 V and
5.0 uA at VDD (tt). The left branch's floating source, a replica of the
class-AB pair, had no defined share of its current. At ff_hot it pushed L1
to 3.19 V at low common mode and to 0.77 V at high common mode, with MC1 or
MC3 in triode, and its 2 um2 PMOS then gave 30 nV/rtHz of the 70.6 nV/rtHz
at 0.3 V (noise_shares). The folding levels left the P pair 0.038 V of drain
at VCM = 0 V (ff_hot) and the N pair 0.001 V at VCM = VDD (ff, 3.0 V,
105 C).

Fix: the top sources are regulated by a small loop (MS1 to MS3) that holds
the mean folding level at the level of a one-third replica of the PMOS
cascode at 2 uA, so each cascode carries 6 uA. The left branch runs
straight from MC1 into the mirror, and CAB ties OP to ON at the crossover.
The cascode gates were moved (M8 W/L 1/7, M6 W/L 1/5).

Three sizings of the bottom mirror were run and not kept (scratch sweeps of
the noise_shares and loop decks, ff_hot):

* 400 um2 sinks of W/L 25: 63.2 nV/rtHz at 0.3 V, 36 nV/rtHz from each sink.
* 1600 um2 sinks with 3.3 kOhm rppd degeneration: 46.3 nV/rtHz, but the
  mirror pole cut the follower margin to 56.6 deg at VDD/2.
* 1000 um2 sinks with 3.3 kOhm rppd degeneration: 53.2 nV/rtHz and 59.8
  deg, but the loop gain at gains 2, 4 and 8 turned negative below 100 Hz
  (-179 deg at 1 Hz), which the sinks without rppd do not show. Below 0.25 V
  of drain the degeneration took off too little noise to pay for it.

The kept sizing (1000 um2, no degeneration) still misses the noise margin
at ss_hot (59.3 nV/rtHz at 0.3 V, 65.7 at 0.9 V, 31 to 36 nV/rtHz from each
sink). The sinks carry 6 uA plus half the P tail, and more area lowers the
mirror pole. A PMOS mirror at the top with regulated NMOS sinks below would
take the sinks out of the signal path, so their area would no longer cost
phase margin. That was not built.

10 Thick-oxide gaps in the first summing layout
-----------------------------------------------

The first GDS of sikrail_summing from ``scripts/draw_layout.tcl`` failed the
kit's KLayout deck with 4 TGO.e and 6 TGO.f errors and one M3.d error. Magic
derives ThickGateOx by growing each thick-oxide diffusion, so the rows, tie
strips and rings each got their own patch, with gaps and slivers under
0.86 um between them. The Metal3 trunk of a net with a single bus was
0.3 um long, 0.09 um2 against the 0.144 um2 minimum.

Fix: each guard ring now carries one thick-oxide area over its whole inside,
drawn as a Magic mask hint, and every trunk is at least 0.6 um long. The
next run was clean in DRC and matched in LVS.

11 Loop bench operating point by the transient fallback
--------------------------------------------------------

At ss_cold the loop bench's follower at 0.3 V found its operating point
only through ngspice's transient fallback. Newton diverged from the all-zero
start, and gmin and source stepping both failed, so the margins at that
corner (71.3 degrees worst) rested on an unchecked state.

A first fix placed the gm copy of the reworked bench in the same circuit as
the macro, powered throughout. Each of the two converged alone by gmin
stepping at 0.3 V, but together gmin stepping failed again. With itl1 and
itl2 raised to 500 the follower points converged, but the first point of the
gm sweep and the gain-8 case still fell back, and the run took 4 min 23 s at
ss_cold against 45 s with the fix below.

Fix: a nodeset puts INN, OUT and the op-amp output at the expected answer
before Newton starts, and the gm copy runs on supplies of its own that are
switched off for the loop cases. Its DC sweeps start at VDD/2. No operating
point of the loop bench falls back to a transient at any of the five
corners.

12 Function levels of 6 us unsettled at gain 8, ss_hot
------------------------------------------------------

The function bench's levels were shortened from 10 to 6 us to save CI time.
At tt the gain error stayed at 0.149 % (0.142 % with 10 us levels), and at
ss_cold it read 0.093 %. At ss_hot the run read 100 %, because the level
after the change from gain 1 to gain 8 (OUT from 0.3 to 2.4 V) still moved
by 4.7 mV within its 2 us window, against 3.0 mV allowed. With the unity-gain
frequency at 1.33 MHz there, gain 8 settles with a time constant near
0.6 us, so 3.6 us after the tap change is too early.

Fix: the gain-8 levels last 8 us and the others 6 us, 106 us of transient in
place of 152 us. Every level at ss_hot then moves by 81 uV at most within
its window, and the gain error reads 0.240 % there and 0.142 % at tt. The
tt run takes 601 s, against 845 s with 10 us levels.

13 Sink sizings for the noise margin at the P end
-------------------------------------------------

At ss_hot the noise bench read 59.8 nV/rtHz at 1.0 V against the 54 nV/rtHz
that a 10 % margin allows. ``make review-noise`` at 0.9 V put 31.7 nV/rtHz
on each sink (MB1, MB2) and 25.8 nV/rtHz on each P input (MP1, MP2), 95 %
of the total between them. The sinks carry 14 to 16 uA there at a W/L of 40
and a gm/Id of 12.5 /V.

Sizings of the sinks were first swept in scratch decks at ss_hot, with the
drain margin V_DS - V_DSsat read at 0.3 V at ss_cold. Those below missed:

============ ========= ================= ==================== ============
W/L (um)     Area      Noise at ss_hot   Drain margin ss_cold Miss
============ ========= ================= ==================== ============
20 x 7/7     980 um2   54.3 nV/rtHz      0.076 V              noise
20 x 5/7     700 um2   55.5 nV/rtHz      0.061 V              noise
20 x 4/6     480 um2   60.2 nV/rtHz      0.058 V              noise
20 x 5/10    1000 um2  49.4 nV/rtHz      0.042 V              drain
20 x 5/9     900 um2   50.9 nV/rtHz      0.048 V              drain
20 x 4/8     640 um2   53.5 nV/rtHz      0.042 V              drain
20 x 10/10   2000 um2  48.1 nV/rtHz      0.076 V              mirror pole
============ ========= ================= ==================== ============

The first sizing built was 20 fingers of 6/8 um, drawn as two rows of 20
fingers like the old sinks. The noise bench read 52.4 nV/rtHz at ss_hot
and 47.3 at ff_hot, but the extracted follower margin at ff_hot fell from
61.3 to 58.0 degrees, against 62.1 degrees on the schematic. The rows grew
from about 120 to about 190 um, and the longer L2, PDN and PDP buses loaded the mirror
pole, which had already moved down by a third with the lower gm.

Fix: the same W/L of 15 as 10 fingers of 12/8 um, in two rows of 10. The
rows are about 100 um long, and the extracted margin at ff_hot is
59.8 degrees with the noise unchanged (52.4 nV/rtHz at ss_hot).

14 Time-outs in the first clean-clone run
-----------------------------------------

The first ``.ci/run`` on a clean clone ended in SIGNOFF FAIL after 1452 s,
with no failed figure: function, wakeup, some gain samples and the gm and
loop runs at one fast corner each stopped at their time-outs. The three
configurations ran side by side and each spread its runs over all eight
cores, so up to 24 ngspice processes shared them and every run took about
three times as long as alone (gm 90 to 119 s against a 2 minute time-out,
wakeup 341 s against 6). The planted gm fault then failed as well, because
gm_flatness had no value without the patch either.

Fix: ``make signoff`` gives the macro's configuration six cores and each
drawn cell's configuration one, and each bench's time-out now holds its
slowest run on the extracted cells in that sharing with room to spare.

15 Model fit at the top rail
----------------------------

The first model read the Miller capacitance from the blocks' loop gain at
100 kHz and placed one pole so that the model crossed unity where the
blocks did. At tt the model and the transistors' loop agreed within 0.8 %,
but at ss_hot the fit stopped at the level VDD - 0.15 V: the blocks
crossed unity at 1.41 MHz, above gm / (2 pi Cm) = 1.40 MHz, so no pole
could be placed. Between 100 kHz and 1 MHz the blocks' loop gain rises
above the integrator's line by up to 7 % (ss_hot, 0.3 V), so a capacitance
read at 100 kHz is too large for the crossing.
A single pole also gave the model 52 degrees of phase margin at VDD - 0.3 V
against 67 degrees in the blocks.

Fix: the Miller capacitance is read an octave below the crossing, and a
pole and a zero are placed so that the model matches the blocks' magnitude
and phase at the crossing (a pole alone where no zero can do both). Every
level of the five corners then fits. Note 17 takes this further.

16 Model level grid short of VDD - 0.3 V
----------------------------------------

The output-side runs stood on a 0.3 V grid from 0.3 V, plus VDD/2 and
VDD - 0.15 V. At 3.6 V the comparison point VDD - 0.3 V = 3.3 V fell
between 3.0 V and 3.45 V, where the output stage's transfer bends, and the
model read 3.25 MHz against the transistors' 4.00 MHz at ff_cold
(18.7 %, limit 10 %).

Fix: the grid has its own runs at VDD/2, VDD - 0.3 V, VDD - 0.2 V and
VDD - 0.15 V. ff_cold then agrees within 1.3 %.

17 Model distortion from its own Miller capacitance
---------------------------------------------------

With the Miller capacitance read an octave below the crossing (note 15),
it rose from 7.2 pF at 0.3 V to 8.9 pF at VDD - 0.3 V at tt, while the
blocks' loop gain at 100 kHz moves by less than 1 % between 0.6 and 2.7 V.
The model's integrator then changed its gain with OUT at 10 kHz as well,
and ``make model-sfdr`` gave 77.2 dBc of SFDR at gain 1 and 1.5 V against
the transistors' 81.4 dBc, and 59.1 dBc at gain 8. With the capacitance
held at its VDD/2 value the model gave 89.2 and 91.6 dBc, so the
variation set the model's distortion.

Fix: the integrator takes the Miller capacitance at 100 kHz, and a doublet
with its corner midway between 100 kHz and the octave below the crossing
carries it to the value there (a gain of 0.88 to 1.08). The pole and zero
are then placed as before. The five corners still agree with the
transistors within 1.9 %, and at gain 1, 1.5 V and tt the model gives
-77.1 dBc of THD and 79.2 dBc of SFDR against the transistors' -77.6 and
81.4 dBc, with the 5th harmonic the largest in both.

18 CI time past its aim
-----------------------

With the model bench, ctrl_tb (which runs the model's block runs at tt),
ctrl_flow and two more planted faults, the clean-clone ``.ci/run`` took 28,
35, 40 and 45 minutes in four runs (1658, 2085, 2421 and 2707 s), against an
aim of 30. The macro's configuration is bound by CPU time on its six cores: the
function bench takes about 105 CPU-minutes, the start-up row about 50, the
wakeup bench about 35, and the model bench about 30, and each run is about
twice as slow under that load as alone. The drawn cells' configurations
end after 7 and 24 minutes and leave their cores idle after that.

Fix: the sequencer's benches run at a charge tolerance that gives ns steps
(note 27), the model's block runs take one AC run for each level (note
26), and ``make signoff`` never runs more processes than cores. The
clean-clone run now takes 27 minutes and 125 CPU-minutes (README,
section 4).

19 Input noise of 66.5 nV/rtHz at gain 2
----------------------------------------

With the noise bench run at every gain (REF at VSS, INP from 0.15 V to
(VDD - 0.15 V)/gain in 50 mV steps), the macro gave 66.5 nV/rtHz at gain 2
and INP 1.10 V at ss_hot, 64.0 at gain 4 (0.70 V), 59.8 at gain 8 (0.35 V)
and 52.5 as a follower. At ff_hot gains 2 and 4 gave 60.3. The follower
figure had hidden it, because at gains 2, 4 and 8 the string's resistance
at the tap adds its own noise at the inverting input.

The shares below are from ``make review-noise`` (noise_shares at each
case), in nV/rtHz at the input, grouped by block.

========================= ===== ====== ======= ======= ======== ====== ====
Case                      Total P pair Sinks   Sources N pair   String TG
                                       MB      MT
========================= ===== ====== ======= ======= ======== ====== ====
ss_hot, gain 2, 1.10 V    66.5  35.0   35.9    13.7    5.1      40.6   6.6
ss_hot, gain 4, 0.70 V    63.9  36.9   34.2    11.8    1.9      36.5   8.0
ff_hot, gain 2, 1.55 V    60.3  29.4   30.4    12.5    8.3      39.8   5.2
ff_hot, gain 4, 0.85 V    60.2  34.2   31.9    11.2    2.2      35.3   6.8
========================= ===== ====== ======= ======= ======== ====== ====

Three findings shaped the fix. The sinks' gm (128 uS at ss_hot) is as
large as the P pair's (135 uS), because their drain headroom is used up:
at VCM = 0 V and ff_hot the P pair has 0.18 V of drain and the sinks
0.26 V against a saturation voltage of 0.20 V, so neither a lower W/L nor
rppd degeneration fits, and only area lowers their noise. The rppd string
carries DC current, so it has flicker noise as well (at ss_hot, gain 2 and
1.4 V each unit gives 14.6 nV/rtHz of 1/f noise beside 24.1 of thermal
noise at the output), and it grows with OUT. Larger devices cost phase
margin through the L2 mirror pole and the capacitance at FBN.

Attempts, on the schematic, with the worst figure at ss_hot and the
follower's and gains' worst margins at ff_hot (before: 62.9 and
73.1 degrees on the schematic):

1. String of 1 x 97 um units (201 kOhm), gain-2 TG 4 + 10 um, P pair 800
   um2 (37/1.35 um), sinks 1920 um2 (17/11.3 um), top sources 880 um2
   (7/14 um): 56.0 nV/rtHz at gain 2 and 1.40 V, the string alone 39.9.
   The margins fell to 56.9 and 61.1 degrees and the unity-gain frequency
   by 19 %. Without the larger sinks they were 60.7 and 69.1 degrees,
   without the larger P pair 60.0 and 65.4 degrees.
2. String of 2 x 194 um units for a quarter of the flicker noise, Miller
   zero resistors of 7.0 kOhm: 53.5 nV/rtHz, margins 60.9 and 62.8 degrees
   (gain 2).
3. Lead capacitor of 2.9 pF to match FBN's capacitance with the larger P
   pair, zero resistors of 8.6 kOhm: 64.8 and 70.2 degrees at ff_hot, but
   gain 4 at ff_cold gave 60.4 degrees against 69.2 before. Narrower TGs at
   gains 4 and 8 did not change it (60.0 degrees).

Fix: attempt 3, with a second lead capacitor at the gain-4 tap. Both lead
capacitors were sized again for settling (note 29). On the schematic, with
the first sizes (2.9 and 0.8 pF), the noise was
53.6 nV/rtHz at ss_hot (gain 2, 1.15 V) and 48.4 at ff_hot, and the gm
deviation 10.6 % at ss_cold (10.1 % before) and 10.4 % at ss_hot. The
unity-gain frequency falls by 13 to 19 %, so the stretch row moves further
from its 4 MHz.

20 Bottom mirror's own loop at 54 degrees
-----------------------------------------

The bottom sinks MB1 and MB2 take their gate from L2, the drain of the left
branch's cascode MC3, so MB1, PDN and MC3 close a local loop around L2. Broken
at L2 by the loops bench (input and summing stages extracted, well junctions
in place), it crossed unity at 5.3 to 6.5 MHz at ff_cold with 54.1 degrees of
margin, against 56.2 at tt and 58.2 at ss_hot. About 8 pF of sink gate sets
its dominant pole, and the pole at PDN, where the P pair's drains and the
sinks' drains load MC3's source, lies only about an octave above the crossing.

Capacitance from L2 to VSS, added in the bench at ff_cold, gave 55.0, 55.8,
58.6 and 60.8 degrees for 0.5, 1, 3 and 5 pF.

Fix: a 3 pF cap_cmim (45 x 45 um) from L2 to VSS in the summing stage, drawn
above the coupling capacitor. The mirror's margin is 58.3 degrees at ff_cold.
The lower mirror pole costs the main loop some bandwidth: at ff_hot the
follower's margin went from 59.4 to 58.6 degrees, the gain settings' margin
from 70.9 to 67.0 degrees and the unity-gain frequency from 2.72 to
2.40 MHz. The worst unity-gain frequency is now 2.66 MHz at tt and 1.95 MHz
at ss_hot, against 3.06 and 2.26 MHz in the last clean-clone run, so the
stretch row moves further out of reach. A wider MC3 would raise the pole at
PDN instead, without that cost, but it changes a device of the noise budget
and was not tried.

With the sinks of note 19 (1920 um2), the mirror's loop at 3 pF gave
57.1 degrees at ff_cold and 56.0 at ff_hot on the schematic, because the
wider sinks load PDN as well as L2. At 5 pF (58 x 58 um) it gives 58.8 and
57.5 degrees there, and the follower's margin at ff_hot is 66.4 degrees on
the schematic.

21 Wake-up of 10.0 us after the noise resizing
----------------------------------------------

After the resizing of note 19, the wakeup bench gave 10.01 us at ff_hot
with the extracted stages (8.92 us before), all of it in the wake-up from
OUT at VDD. While OUT_EN is low, OUT sits at VDD and INP at VDD/2, so the
N pair steers its whole tail into NDN and the source regulation drives VT
to VDD, which turns the top sources off. At release VT must come down by
about 1.1 V, and its only pull is the regulation amplifier's 2 uA tail.
Across the larger top sources' gates VT fell at 0.38 V/us, and OUT stayed
within 0.15 V of VDD for 2.4 us before it slewed (schematic, ff_hot).
With the old top sources VT fell at 0.66 V/us and the wake-up took
8.50 us.

Fix: the regulation amplifier's tail (MST) is two copies of the 2 uA unit,
so VT falls twice as fast. The wake-up at ff_hot is 8.42 us on the
schematic, and the regulation loop keeps 67.3 degrees or more at ff_hot.

22 Model agreement by construction
----------------------------------

The model's fit read the blocks' loop gain at each output level and placed
the non-dominant pole and the zero so that the model crossed unity where
that loop did, with the same phase. Its levels included 0.3 V, VDD/2 and
VDD - 0.3 V, the three points where the model was compared with the
transistors. With both Miller capacitors at half size the transistors'
crossing moved 57 % and the model still agreed within 2.2 %, so model_ugf
could not fail.

Fix: each parameter comes from its own block's run, fitted over a fixed
band and never against the loop's crossing. The input stage's current into
the AC-grounded summing nodes gives gm, and its fall over frequency gives a
folding-node pole with a doublet (100 kHz to 20 MHz), at every 0.1 V of
common mode. That current is only 0.87 of its DC value at 3.2 MHz and lags
by 25 degrees (tt, 0.3 V), so the pole cannot be left out. OUT for a
current shared between the summing nodes as the input stage shares it,
with the real load, gives the Miller capacitance, its doublet, the zero and
the non-dominant pole (30 kHz to 20 MHz) on a grid of 0.1 V + 0.3 V x k.
The slew currents are the largest currents into the held summing nodes
with INP 0.5 V above and below INN. The model is compared at 0.3 V, VDD/2,
VDD - 0.3 V and the gm peak. Notes 31 to 33 were met on the way.

23 Model Miller capacitance across the rail's knee
--------------------------------------------------

The Miller capacitance fitted at 0.1 V (14.8 pF) and at 0.4 V (7.5 pF) was
interpolated linearly between the levels, so the model took 9.9 pF at
0.3 V and crossed unity at 3.18 MHz against the transistors' 4.12 MHz at tt
(22.8 % low). The capacitance rises only within about 0.2 V of each rail,
where the output device that carries the load current leaves saturation.

Fix: each Miller capacitor is multiplied by 1 + 1/A of the output device
it spans, where A = dOUT/dVgate is read from the follower's static sweep
at 10 mV steps. The capacitors' own value, the fitted capacitance divided
by that factor, stays within 2 % from 0.1 V to VDD - 0.1 V (7.65 to
7.78 pF at ss_cold) and is interpolated instead. The model then read
3.93 MHz at 0.3 V (4.6 % low) at tt, and 4.63 MHz against 4.94 MHz at
ss_cold (6.2 % low). The rest of that error was the Miller doublet's
high-frequency gain, which falls from 1.14 at 0.4 V to 0.99 at 0.1 V and
was interpolated to 1.09 at 0.3 V against 1.14 in a block run there.
Levels at 0.2 V and VDD - 0.2 V were added for it, and the low point then
agreed within 1.7 % at tt and 3.1 % at ss_cold.

24 gm peak at the rail
----------------------

At ss_hot (3.0 V) gm rises all the way to VDD, so the gm scan's highest
point was 3.0 V. The loop bench ran the follower there, where OUT cannot
follow, and its loop gain stayed under 1 at 1 Hz ("|T| is not above 1").

Fix: the loop bench and the model take the peak and the dip only where a
follower can stand, from 0.15 V to VDD - 0.15 V. At ss_hot the peak is
then 2.85 V.

25 Model at VDD - 0.15 V
------------------------

With that peak the model's last level was 2.8 V at ss_hot, and the model
read 1.18 MHz against the transistors' 1.41 MHz at 2.85 V (16.0 %, limit
10 %), because the pole, zero and doublet were held from 0.25 V below.

Fix: a level at VDD - 0.1 V. The model then read 1.39 MHz (0.8 %).

26 Model bench's CPU time
-------------------------

The model bench took 270 CPU-seconds at tt (note 18), most of it in
operating points: three for each of 16 levels and one for each of 34 points
of the gm sweep, each begun afresh with gmin stepping.

Fix: one AC run for each level (both summing nodes driven at once), the
scan's AC run from 1 kHz to 100 MHz giving gm and the folding-node pole
together, KLU as the matrix solver (a third off every operating point, and
3130 vmax warnings of the input stage's strings fell to 113 over the same
six operating points), and the model's own loop read from 1 MHz. The bench
now takes 101 to 131 CPU-seconds at each corner (block runs, wake-up run,
the model and the transistors' loop at four points), 10 CPU-minutes over
the five corners.

27 CPU time of the sequencer benches
------------------------------------

Timed alone on one core, the function bench took 1261 CPU-seconds at tt and
771 at ss_hot, and the wakeup bench 353 and 303 at tt and ff_hot. Most of it
went on the sequencer's clock. The kit's buffers in sikrail_seq switch in a
few tens of ps and hold a few fC, less than ngspice's default charge
tolerance (chgtol, 10 fC), so each clock edge took about 45 time steps, and
the 106 us function run has 1700 edges. The start-up row spent its steps in
the same way on the enable edges. The gain and offset benches found every
input level as a new operating point, by gmin stepping.

Fix: the function and start-up benches set chgtol to 10 pC and the wakeup
bench to 1 pC. The gain and offset benches take their input levels as points
of one DC sweep, each starting from the last one's solution, and the gain
bench feeds its four copies from one source through a divider for that. A
start-up run with steps of up to 50 ns stopped with too small a time step at
3 of the 12 points at ff_cold, so its steps are still held to 20 ns. The
figures did not move, as the table below shows (alone on one core, input and
summing stages extracted).

=========== ========== ======================== ======================== ==========
Bench       Corner     Before                   Now                      CPU s
=========== ========== ======================== ======================== ==========
function    tt         0.104667 %               0.104667 %               1261, 160
function    ss_hot     0.140187 %               0.140187 %               771, 180
startup     tt         0 stuck, 15.23 uV worst  0 stuck, 15.25 uV worst  151, 51
startup     ss_hot     0 stuck, 18.16 uV worst  0 stuck, 18.15 uV worst  117, 48
wakeup      tt         8.3425 us                8.3411 us                353, 87
wakeup      ff_hot     8.9181 us                8.9169 us                303, 82
gain        tt         0.279653 % (20 samples)  0.279653 %               396, 187
offset      tt         1.9093 mV (3 sigma)      1.9093 mV                114, 76
=========== ========== ======================== ======================== ==========

Every settled level of the function bench stayed within 1 uV at both
corners, and every start-up point within 0.2 uV. Through the change from
gain 1 to gain 8 at tt, OUT differed by at most 2.4 mV while it slewed and
by 30 uV 3 us after the change, so a level that has not settled reads the
same with either tolerance. The five corners of the
function, start-up and wakeup benches now take 15, 4 and 7 CPU-minutes.

28 First command stopped on a fresh clone
-----------------------------------------

On a fresh clone, ``make function`` stopped at once with "layout of
sikrail_input: there is no file build/gds/sikrail_input.gds". The target
built the cells and the sequencer, but not the GDS files that
signoff/sikrail.toml names for the drawn stages, and signoff checks every
file of the configuration before it runs a bench. The other bench targets
had the same gap, and some lacked the sequencer.

Fix: the ``inputs`` target builds the cells, the sequencer and the drawn
cells' GDS files, and every target that runs a bench depends on it. On a
fresh clone, ``make function`` then built all of them and gave a gain error
of 0.104667 % at tt.

29 Gain-4 settling tail from the lead capacitors
------------------------------------------------

With the lead capacitors of note 19 (2.9 pF at the gain-2 tap, 0.8 pF at
the gain-4 tap), the function bench failed at ss_hot in the clean-clone
run: after the write to gain 4, with INP stepped from 1.125 to 0.1875 V,
OUT was still moving by 3.8 mV in the last 2 us of the level, so the level
counts as unsettled (more than 0.1 % of VDD). OUT slewed down in 1.5 us
and then settled with a time constant of about 0.57 us, twice that of
gain 4's closed loop. A capacitor from OUT to one tap flattens the
feedback ratio at that tap's gain only, and leaves a doublet at the other
gains, and the gain-2 capacitor, doubled for the larger P pair, set a large
one at gain 4. The slow source regulation was ruled out: with the old top
sources and regulation tail the drift was the same (4.0 mV, schematic).

Runs at ss_hot (function, drift of the first gain-4 level) and ff_cold
(loop, worst gain margin), with the stages extracted:

========================== ================ ==================
Lead capacitors            Drift (mV)       Gain margin (deg)
========================== ================ ==================
2.9 pF and 0.8 pF          3.8              71.5 (schematic)
2.9 pF alone               1.2              57.4
2.9 pF and 0.4 pF          2.1              64.2
2.2 pF alone               0.38             60.3
2.2 pF and 0.4 pF          0.83             67.5
========================== ================ ==================

Fix: 2.2 pF at the gain-2 tap and 0.4 pF at the gain-4 tap. A lead
capacitor switched with each tap would flatten every gain and is left for
a later revision.

30 Wide rppd units merged and carried no EXTBlock
------------------------------------------------

The resistor array of the drawing script placed its units on a fixed
1.0 um pitch, made for the input stage's 0.5 um rhigh units. A trial array
of 2 um rppd units (the feedback string's width) drew overlapping bodies,
which Magic merged into one resistor. Once the pitch followed the width,
LVS of the trial array reported each rppd as no device. Magic writes rhigh
and rppd with the same PolyRes and pSD layers and without EXTBlock, and the
kit's LVS deck needs EXTBlock to recognise either. The old post-processing
added EXTBlock and nSD to every PolyRes area, which would have turned each
rppd into an rhigh.

Fix: units stand 0.5 um apart whatever their width, and a wide unit gets a
row of contacts on each head. The drawing script lists every body with its
type beside the GDS (build/gds/CELL.resistors), and
``layout/resistor_layers.py`` adds EXTBlock over every resistor's pSD area
and nSD over the rhigh ones only. An area that holds no listed body, or
bodies of both types, stops the build.

31 Summing pairs with an odd finger count
-----------------------------------------

The top sources MT1 and MT2 had 9 fingers each (7/14 um), which two rows
cannot hold with equal counts of each device per row. Their centroids sat
4.89 and 4.11 finger pitches from the row's origin, and the sinks MB1 and
MB2, with 10 fingers each, held 6 + 4 and 4 + 6 fingers in their two rows,
so their centroids sat 0.2 row pitch apart.

Fix: the top sources take 10 fingers of 6.3/14 um (the same 63 um width
and 880 um2), and both pairs run ABBAABBAAB in one row and its mirror in
the other, with a dummy on its own diffusion at every row end. Each
device's centroid then sits at the middle of the two rows. The follower's
phase margin of ``signoff sim signoff/sikrail_summing.toml loop --corner
tt`` on the redrawn, extracted stage is 71.1 degrees (71.8 before).

32 Estimated wire loads left in drawn schematics
------------------------------------------------

The first LVS run of each of the four newly drawn cells stopped with "the
schematic holds ideal elements" (C1 to C5 of the output stage and the bias
cell, CW1 to CW4 of the string, CW1 to CW7 of the level shifter, and the
output stage's two well junctions). They were the wire-load estimates that
stand in for wiring until a cell is drawn.

Fix: each schematic loses its wire loads once its cell is drawn, and the
extraction carries the wiring instead. The output stage's well junctions
at OP and RP1 move to spice/sikrail_opamp.spice, re-estimated from the
drawn wells (18 fF and 17 fF, against 5 fF each before). OP is a pin of
the stage, and ngspice makes a new, floating node of a pin's hierarchical
name, so that junction sits on the op-amp's own OP net.

33 Decks that named only the levels above
-----------------------------------------

The first run of the thd bench in the output stage's own configuration
stopped on an unknown subcircuit sikrail_lshift. A configuration that lists
one cell passes only that cell's netlist, and thd.sp, gain.sp,
quiescent.sp and powerdown.sp included only the SPICE levels above the
cells.

Fix: the four decks include every leaf netlist before the levels above, as
the gm and loop decks do. signoff drops a deck's own copy of a listed cell,
so the same deck serves the macro's configuration. The output stage then
gave -75.27 dBc at tt with its schematic in the drawn configuration and
-75.26 dBc extracted.

34 MIM top-plate tab beside a small plate
-----------------------------------------

LVS of the first level shifter found 13 nets in the layout against 12 in
the schematic, with the MIM's top plate apart from S. The drawing script
placed the top plate's TopMetal1 tab 5 um above the plate's centre, which
suits the 50 and 58 um capacitors of the summing stage but lies off a
5 um plate.

Fix: the tab sits at the smaller of 5 um and half the plate less 1 um
above the centre.

35 Level shifter's node D loaded by its wiring
----------------------------------------------

On the first extracted level shifter the VDDD-loss detector failed. Its
routing put 32.7 fF on D, 38.4 fF on X, 42.4 fF on Y and 22.6 fF on DB,
against 2 fF estimates. With VDDD lost over 100 us, S's charge no longer
lifted D past the MB1 and MB2 inverter, and the outputs never reached the
off state at tt and ss_cold (time to off 180 us, the end of the run) and
took 144.9 us at ff_hot. A schematic sweep showed the margin: 5 fF more on
D still passes, 10 fF gives 5.35 us at tt, 15 fF 73 us, and 20 fF never
ends off. The table gives the time from the end of a 100 us VDDD loss to
the off state, from ``signoff sim runs/sikrail_runs.toml lshift_check`` on
the extracted cell:

============================== ======= ======= ======= ======= =======
Time to off (us)               tt      ss_cold ss_hot  ff_cold ff_hot
============================== ======= ======= ======= ======= =======
Schematic, CS 5 x 5 um         not run not run not run not run 0
First drawing                  180     180     not run not run 144.9
Rows against the trunks        0       0       3.12    0       3.86
CS 8 x 8 um                    0       0       0       0       0
============================== ======= ======= ======= ======= =======

Fix: every row of the cell is pushed against the trunks, D's devices stand
at the ends of the facing NMOS and PMOS rows, and D's trunk stands first,
beside X. That brought D to 12.9 fF, which still left the slow loss 3 to
4 us late at 105 C against the 1 us of row R9 of the design review. CS
then grew from 5 x 5 um (37 fF) to 8 x 8 um (about 100 fF), which puts the
outputs off within the loss at every corner. The level shifter's worst
delay on the extracted cell is 6.15, 9.91, 11.05, 3.62 and 5.02 ns at tt,
ss_cold, ss_hot, ff_cold and ff_hot, against 3.09 ns on the schematic at
ss_hot, from the same wiring.

36 No core supply at ff_hot in the drawn cells' corners
-------------------------------------------------------

The thd bench of the output stage's configuration and the powerdown bench
of the level shifter's stopped at ff_hot with "Undefined parameter
[vddd]". The ff_hot corner of the four new cells' limits names no core
supply, while every other corner does, and a configuration can't add
params to an included corner. The powerdown bench also started from an
operating point with the supplies up, which leaves the detector's node S
anywhere between 0 V and its real level, and its figure moved between 5.0
and 6.7 nA from one netlist to the next.

Fix: each deck that uses vddd gives it a default, which a corner's own
value, written after the deck by signoff, replaces. thd.sp takes the
nominal 1.2 V. powerdown.sp takes 0 V, so a corner without a core supply
measures the power-down current with VDDD absent and the level shifters'
default holding the macro off, and both of its transients start with
every supply at 0 V. The level shifter's row is 5.83 nA at ff_hot with
VDDD absent, and the macro's 8.29 nA with VDDD at 1.32 V.

37 Unity-gain frequency falling over the input range
----------------------------------------------------

As a follower the macro crossed unity at 3.35 MHz at 0.45 V and 1.54 MHz
at 3.15 V (tt), 1.07 MHz at ss_hot, with gm flat within 3.7 %. The stretch
row asks for 4 MHz at every point. Before any change the mechanism was
measured on the schematic with a follower into the specification's load
(operating point and Tian loop gain at five levels), beside the model's
fold fits of the extracted cells. The table gives, at each level, the
follower's unity-gain frequency, the sinks' current and gm (MB1), the
mirror pole that they make with L2's capacitance (sinks' gate plus the
5 pF of CL2), and the drain-source against the saturation voltage of the
output device that carries the load.

=========== ===== ======== ======= =========== ========= ================
Corner      OUT   UGF      MB1     MB1 gm      Mirror    Output device
            (V)   (MHz)    (uA)    (uS)        pole      VDS / VDSAT (V)
=========== ===== ======== ======= =========== ========= ================
tt          0.15  2.52     15.7    166         1.71 MHz  MON 0.15 / 0.27
tt          0.45  3.39     15.8    166         1.71 MHz  MON 0.45 / 0.23
tt          1.65  2.78     12.2    140         1.47 MHz  both > 1.6
tt          3.00  2.35     6.0     88          0.97 MHz  MOP 0.30 / 0.32
tt          3.15  1.57     6.0     88          0.97 MHz  MOP 0.15 / 0.39
ss_hot      0.15  1.60     15.2    137         1.48 MHz  MON 0.15 / 0.33
ss_hot      1.50  1.85     11.4    114         1.25 MHz  both > 1.4
ss_hot      2.85  1.09     6.0     73          0.85 MHz  MOP 0.15 / 0.43
ff 3.0 V    0.15  1.90     14.2    137         1.42 MHz  MON 0.15 / 0.33
105 C
ff 3.0 V    1.50  2.23     11.2    117         1.24 MHz  both > 1.4
105 C
ff 3.0 V    2.85  1.38     6.0     76          0.86 MHz  MOP 0.15 / 0.41
105 C
=========== ===== ======== ======= =========== ========= ================

Three causes stood out. The mirror pole at L2 lies below the crossing at
every level (the model's fold fits put it at 0.94 to 1.73 MHz at tt with
its zero at about twice that), so above it half the signal, the mirrored
half, is lost, and the loop's gm falls to about 0.45 of its low-frequency
value. The pole is lowest where the P pair is off, because the sinks then
carry only the 6 uA branch. Near either rail the output device that
carries the load has 0.15 V of drain against a saturation voltage of 0.27
to 0.43 V, so the output stage's gain and with it the Miller integrator
fail (the model's effective Miller capacitance rose from 7.5 pF at mid
levels to 8.7 pF at 0.19 V and 11 pF at 0.13 V). And the pairs' 16 and
19 uA tails gave only about 200 uS, 4.5 MHz over 7 pF even without the
doublet. The quiescent current was 182 uA at tt (gain 8, OUT at VDD/2):
bias 8, input stage 34, summing stage 18 and output stage 121 uA, against
the plan's 20, 36, 40 and 90 uA.

Attempts, on the schematic, with the follower's unity-gain frequency at
0.15 V, 0.45 V, VDD/2, VDD - 0.3 V and VDD - 0.15 V (same five-level
follower):

1. Output devices four times wider (MOP 160/0.5 um in 16 fingers, MON
   80/0.5 um in 16) and their references MRP1 and MRN1 four units each,
   so the class-AB ratio holds: 3.31, 3.52, 2.85, 2.64 and 2.31 MHz at
   tt, 2.18, 2.48, 1.87, 1.93 and 1.66 MHz at ss_hot. The rail ends
   recovered, the middle did not move. A reference widened to 1.6 um in
   one finger instead of four 0.4 um units raised the output stage's
   quiescent current from 114 to 209 uA at ff, 3.0 V, 105 C, from the
   narrow-width shift between the unit and the output fingers.
2. Both tails doubled (N 32 uA, P 37 uA, with M3N and M3P doubled), the
   sinks reshaped to 21.5/9 um (W/L 24 at the same 1935 um2) for the
   larger P current at the same headroom, and MOP six times wider: 6.36,
   6.98, 6.05, 4.82 and 4.20 MHz at tt, 4.06, 4.85, 3.74, 3.30 and
   2.88 MHz at ss_hot. Noise fell to 49.1 nV/rtHz at ss_hot and the
   quiescent current rose to 196 uA. Three rows broke: gm reached 15.6 %
   at ss_cold, because both pairs in moderate inversion share gm/I
   better at the hand-over (a hump of 522 uS over plateaus of 441 and
   384 uS); the source regulation's margin fell to 47.8 degrees at
   ff_hot, from the pole that the wider MOP's gate adds at NDP; and
   gain 4 fell to 57.4 degrees at ff_hot.
3. The branch current doubled as well (MC1 to MC4, the floating class-AB
   pair and its references), to raise the mirror pole where the P pair
   is off: 4.43, 5.40, 4.09, 3.77 and 3.33 MHz at ss_hot, but the noise
   rose to 51.5 nV/rtHz and the quiescent current to 213 uA, and at
   ff_hot the follower's loop gain came out negative at DC at gain 2
   (INP 0.9 V), an open-loop pole in the right half-plane. It was not
   kept.

Fix: attempt 2 with the rows mended. The followers MF1 and MG1 were
narrowed (6 and 12.5 um fingers) so that the N ramp starts later, and
the N tail set to 36 uA (gm within 10.9 % at ss_hot, its worst corner);
MOP went back to four times its width; the regulation's sense pair MS1 to MS3 took
L = 8 um, which lowers that loop's gain and crossing; 8.6 kOhm of rppd
was put in series with CL2 (now 5.8 pF), whose zero near 3 MHz gives
back the mirror loop's phase and lifts the main loop's doublet; the gain-4
lead capacitor went from 0.4 to 0.6 pF; and the Miller capacitors went
from 48 to 44 um. On the schematic the follower then crosses at 7.81,
8.54, 6.87, 6.30 and 5.23 MHz at tt and 5.14, 6.17, 4.28, 4.24 and
3.53 MHz at ss_hot. With MOP six times wider and L = 10 um in the sense
pair, VDD - 0.15 V at ss_hot reached 3.79 MHz, but the follower's margin
fell to 59 degrees at ff, 3.0 V, 105 C, so it was left.

The 4 MHz stretch row stays unmet at VDD - 0.15 V at ss_hot. There MOP
carries about 230 uA with 0.15 V of drain against a saturation voltage
of about 0.2 V, and the sinks carry only the branch current, so the
mirror pole is at its lowest. The spread over 0.3 V to VDD - 0.3 V stays
above 15 % at every corner for the same reason: with the P pair on, the
sinks carry its current as well and the mirror pole is higher.

Once every cell was extracted, the gm row read 11.92 % at ss_hot, because
the extracted summing stage and bias cell lowered the P plateau by 1.7 %
there. With those two cells extracted and the input stage on its
schematic, the N tail went to 34 uA and MF1 to 5 um fingers: 10.15 % at
ss_hot and 10.50 % at ss_cold, and 10.50 % at ss_cold in the clean-clone
run with all six cells extracted.

38 Model 16 % from the transistors after the redesign
----------------------------------------------------

With the faster loop the model bench missed its row on the schematic: the
model crossed 16 % above the transistors at the gm peak at ss_cold and
11 % at ff_cold. Composing the block runs by hand (fold current times the
output transfer at the same level) gave 12.9 MHz at VDD/2 (ss_cold)
against 11.5 MHz in the loop, so the blocks, not the fit, were off. The
fold was driven at INP while the follower's loop closes at INN. The pairs'
common-source nodes (SP carries 224 fF of well) move the high-frequency
current between the direct and the mirrored half, and the two inputs
differ above a few MHz. Driven at INN the blocks composed 11.9 MHz.

With the drive at INN the model then read 12 to 17 % low at VDD - 0.3 V
and at the peak near the top rail, for two reasons. The one-doublet fold
fit missed the fold by up to 9 % near the crossing once CL2 has its
series zero, and the model's exponential updates at 1 ns lagged its own
equations by 8 % at 2.7 V (ss_hot), where the fold's doublet is boosted
17 times. Denser output levels near the rails and the summing nodes'
share taken at 5 MHz instead of 1 kHz each moved the figures by 1 % or
less and were not kept.

Fix: the fold is driven at INN, fitted with a second doublet whose poles
are held below ten times the band and whose boosts stay within 0.05 to
20, each common mode starting from its neighbour's fit, and the model's
UGF bench steps at 0.25 ns. On the schematic the worst agreement is then
9.9 % at the gm peak (VDD - 0.15 V) at ss_hot and 7.7 % at ff_hot; the
rest lie within 4.5 %. On the extracted cells, in the clean-clone CI run
of the final revision, the worst is 7.96 % (ff_hot). What is left at the peak is the output stage near
the rail, where the summing nodes' share of the current at the crossing
differs from its share at low frequency, which the model's single output
path does not carry.

39 Start-up run stopped by its time step at ff_cold
---------------------------------------------------

After the output devices were widened, the start-up bench's run at
ff_cold and 0.15 V stopped 7.86 us into the transient with "Timestep too
small" at node iref. With steps of at most 10 ns instead of 20 ns it ran
through, and OUT was 1.7 uV from INP at the check. The step limit is now
10 ns, which costs about 5 s a point.

40 Folding nodes coupled by their buses in the drawing
------------------------------------------------------

With the resized cells drawn, the macro's extracted follower margin at
ff_hot was 52.7 degrees against 62.4 on the schematic, and the summing
stage extracted alone gave 55.1. The extraction showed 65 fF from PDN to
PDP and 82 fF from NDN to NDP in the summing stage, and 62 fF from PDN to
PDP and 106 fF from INN to INP in the input stage. A schematic follower
at ff_hot with the extracted summing stage gained 5 degrees at 0.45 V
when only the PDN-PDP coupling was taken out, because it feeds the
mirror's input to its output past the mirror. The couplings came from
buses and trunks side by side over the full rows: a row's buses ran in
the order the nets first appear, which put PDN beside PDP under the sinks
and INN beside INP above the pairs, and the port trunks ran in port order.

Fix: the drawing script takes a bus order for a row and a leading trunk
order for a cell, and a supply, bias or well net now runs between each
such pair. The couplings fell to 0.2 fF (PDN-PDP) and 27 fF (NDN-NDP) in
the summing stage and 16 fF and 5 fF (PDN-PDP, INN-INP) in the input
stage, and the extracted follower margin at ff_hot rose to 58.7 degrees
(55.4 with the trunks alone reordered).

41 Model's falling slew given as the macro's
--------------------------------------------

The datasheet gave the model's slew rates as the macro's, 1.96 V/us falling
against 3.89 V/us rising at tt. The datasheet's own settling table
contradicts the falling figure. The gain-1 falling step of 3.0 V settles
to 0.1 % in 1.24 us at tt, while a slew of 1.96 V/us would need 1.53 us
to cover the step. The model's falling slew current is the largest
current into the held summing nodes with INP 0.5 V below INN, and that run
does not reproduce the macro's falling edge. No bench measures the
transistors' slew rate, so nothing compared the two.

Fix: the datasheet gives the model's rising slew only, and marks the
model's falling slew as understating the transistors'.
