.. ===========================================================================
.. datasheet.rst  -  Sikrail rail-to-rail PGA buffer
.. ===========================================================================

Sikrail datasheet
=================

1 Description
-------------

Sikrail is a rail-to-rail input and output operational amplifier macro on
IHP SG13G2 sg13_hv devices, used as the programmable-gain buffer (gains 1, 2,
4 and 8) ahead of a microcontroller's ADC. It runs from 3.0 to 3.6 V at -40
to 105 C. Complementary N and P input pairs work in weak inversion, and each
tail runs through a series device whose gate follows the other pair's common
source (saturation-point control), so the input transconductance stays near
its mean across the common-mode range. A folded cascode sums both pairs and
drives a class-AB output stage with Miller compensation. An rppd string of
eight 30 kOhm units with transmission-gate taps sets the gain. A sequencer
clocked at 8 MHz wakes the bias, releases the output after the bias has
settled, and raises ready once the output has settled.

Each follower's level shift carries a current I_R = (VDD - Vrep) / R
through an rhigh resistor, where Vrep comes from a replica of both series
devices at their ramp density. Both tail ramps then follow the supply and
the series devices' thresholds, and the hand-over stays inside the pairs'
natural overlap over supply, process and temperature.

A real-number SystemVerilog model of the op-amp (section 6) takes every
parameter from block simulations at the corner, and carries the records
that are too long for transistors: SFDR against amplitude, gain settling
and wake-up over the supply range.

Every figure in this datasheet is from the clean-clone run of ``.ci/run``
for this revision (``signoff run`` on the three configurations of
signoff/), with the input and summing stages extracted from their layouts
(capacitance only) and the other blocks as schematics, unless a section
names another run. Figures of the model say so.

2 Ports
-------

The macro's ports are listed below. Digital inputs are at VDDD levels, and
all-low means powered down.

=========== ========= ======================= ===================================
Port        Direction Range                   Description
=========== ========= ======================= ===================================
VDD, VSS    supply    3.0 to 3.6 V            Analog supply and ground
VDDD        supply    1.08 to 1.32 V          Supply of the level shifters' inputs
IREF        input     2 uA into the macro     Reference current
INP         input     0 V to VDD              Non-inverting input
INN         inout     0 V to VDD              Inverting input, reached by the taps
REF         input     VSS in PGA use          Bottom of the feedback string
OUT         output    0.15 V to VDD - 0.15 V  Into 10 kOhm to VDD/2 and 10 pF
BIAS_EN     input     VDDD logic              High enables the bias
OUT_EN      input     VDDD logic              High releases the output clamp
TAP[3:0]    input     VDDD logic              One-hot tap for gains 1, 2, 4, 8
=========== ========= ======================= ===================================

The sequencer, rtl/sikrail_ctrl.sv, runs on the 1.2 V core supply. Its
ports are listed below.

=========== ========= ===================================================
Port        Direction Description
=========== ========= ===================================================
clk         input     8 MHz clock
rst_n       input     Asynchronous reset, low active
en          input     Enable, synchronised in two stages
gain[1:0]   input     0, 1, 2, 3 for gains 1, 2, 4, 8
bias_en     output    To BIAS_EN
out_en      output    To OUT_EN
tap[3:0]    output    To TAP[3:0]
ready       output    High once OUT has settled
=========== ========= ===================================================

3 Electrical characteristics
----------------------------

The table below gives the figures at the typical corner (tt, 3.3 V, 27 C)
and the worst of the five sign-off corners (tt; ss at 3.0 V, -40 and 105 C;
ff at 3.6 V, -40 and 105 C).

============================================ ============= ============ =====================
Parameter                                    Limit         tt           Worst corner
============================================ ============= ============ =====================
Gain error, gains 1 to 8                     1 % max       0.10 %       0.14 % (ss_hot)
Gain error, 20 mismatch samples              1 % max       0.28 %
Start-up, twelve common-mode points          0 stuck       0            0
Transconductance deviation, 0 V to VDD       12 % max      3.92 %       10.32 % (ss_hot)
Phase margin, follower                       55 deg min    64.8 deg     59.7 deg (ff_hot)
Phase margin, gains 2, 4, 8                  55 deg min    74.2 deg     67.6 deg (ff_cold)
THD, 10 kHz, 0.15 V to VDD - 0.15 V          -60 dBc max   -77.6 dBc    -72.1 dBc (ss_hot)
Input noise at 1 kHz, worst common mode      60 nV/rtHz    42.5         52.5 (ss_hot)
Wake-up to 0.1 %                             10 us max     8.34 us      8.92 us (ff_hot)
Power-down current, ff_hot                   200 nA max                 7.27 nA
Quiescent current, gain 8                    250 uA max    180.6 uA
Model against transistors, UGF               10 % max      1.04 %       1.84 % (ss_cold)
CMRR, 0 V to VDD (stretch)                   75 dB min     71.8 dB
Unity-gain frequency (stretch)               4 MHz min     3.06 MHz     2.26 MHz (ss_hot)
Untrimmed offset, 3 sigma (reported)                       1.91 mV
============================================ ============= ============ =====================

The CMRR figure is the worst of 20 mismatch samples and the offset the
3-sigma spread of 30, both at the typical corner. The gain-mismatch figure
is the worst of its 20 samples (sigma 0.07 %). The model's row is the worst
of its three common-mode points (section 6.3).

The sequencer's rows are judged once, at tt, and are given below.

============================================ ============= ============
Parameter                                    Limit         Value
============================================ ============= ============
ctrl_tb, failed checks                       0             0
ctrl_reset, unknown outputs after reset      0             0
Flow, routing violations                     0             0
Flow, worst setup slack (slow and fast)      0 ns min      98.25 ns
Flow, worst hold slack (slow and fast)       0 ns min      0.131 ns
============================================ ============= ============

4 Typical curves
----------------

The curves below are from the same sign-off run, at the typical corner
unless the caption names others. ``make plots`` draws them with
``scripts/plot_datasheet.py`` from that run's bench folders. The SFDR and
model wake-up curves come from the model (section 6).

.. figure:: plots/gm_corners.png

   Input transconductance against common mode at the five corners.

.. figure:: plots/gm_tt.png

   Input transconductance and the two tail currents against common mode
   at tt. The dotted lines are the +-12 % limits around the mean.

.. figure:: plots/loop_cm.png

   Unity-gain frequency and phase margin as a follower at every 0.3 V
   point of the loop bench, at the five corners.

.. figure:: plots/loop_tt.png

   Loop gain as a follower at 0.3 V, at the gm peak and at the highest
   common-mode point of the 0.3 V grid, and at gain 8.

.. figure:: plots/noise.png

   Input noise density as a follower at the worst common-mode point of the
   noise bench (0.3 V at tt, 1.0 V at ss_hot).

.. figure:: plots/thd_tt.png

   Follower output spectrum for a 10 kHz sine from 0.15 V to VDD - 0.15 V,
   over the thd bench's last four periods.

.. figure:: plots/wakeup_tt.png

   Wake-up as a follower at VDD/2, from enable, with the load returned to
   VSS and to VDD so that OUT starts at a rail.

.. figure:: plots/model_sfdr.png

   SFDR against output amplitude at each gain, from the model at tt, with
   the transistors' point of the thd bench (``make model-sfdr``).

5 Sequencer
-----------

5.1 Timing
~~~~~~~~~~

The sequencer's timing at 8 MHz is given below. The waits are parameters of
rtl/sikrail_ctrl.sv.

=================================== ===================================
Event                               Delay
=================================== ===================================
en to bias_en                       up to 3 cycles (synchroniser)
bias_en to out_en                   40 cycles (5 us)
out_en to ready                     32 cycles (4 us)
gain write to ready falling         at most 3 cycles (375 ns)
ready falling to new tap on         1 cycle
new tap on to old tap off           1 cycle
old tap off to ready                32 cycles (4 us)
en falling to ready and out_en low  up to 3 cycles
out_en low to bias_en low           2 cycles
=================================== ===================================

5.2 Verification
~~~~~~~~~~~~~~~~

benches/ctrl_tb.sv runs the sequencer around the op-amp model in Icarus,
with the model's parameters written at tt by the same block runs as the
model bench. On every clock cycle it checks the waits against the RTL
parameters, the order of bias_en, out_en and ready, that a tap is on while
out_en is high and no two taps overlap for more than one cycle, and that
ready falls within three cycles of a gain write and before the new tap. Its
directed sequence wakes at gains 1 and 8, writes every gain, drops and
returns en and writes the gain in every state of the sequence, writes the
two gain bits one cycle apart, and resets in the middle of a wake-up, a
settled state and a tap swap. OUT must lie within 0.1 % of its value 30 us
later when ready rises. It reports 0 failed checks. benches/ctrl_reset.sv
starts every input unknown, holds rst_n low with clk, en and gain toggling,
and counts 0 unknown or high-impedance outputs.

5.3 Physical design
~~~~~~~~~~~~~~~~~~~

``scripts/ctrl_flow.py`` takes the sequencer through the kit's stock
OpenROAD flow with the settings of flow/config.mk and flow/constraint.sdc,
and stops before the flow's LVS step. Its settings and results are given
below.

=================================== ====================================================
Item                                Value
=================================== ====================================================
Die and core                        140 x 140 um, core from 20 to 120 um
Cells at finish                     202 (28 flip-flops), 33 % utilisation
Corners                             slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Clock and derate                    125 ns, 0.95 early and 1.05 late on cells and nets
Routing violations                  0
Setup slack, slow / fast            98.25 / 99.19 ns
Hold slack, fast / slow             0.131 / 0.391 ns
=================================== ====================================================

The worst hold path is the removal check of rst_n at the fast corner.

6 Model
-------

6.1 Equations
~~~~~~~~~~~~~

rtl/sikrail_model.sv is a real-number SystemVerilog model of the macro
with real-valued INP, INN, REF and OUT and the logic pins BIAS_EN, OUT_EN
and TAP[3:0]. It steps every 1 ns, and its loop is

* vd = INP - FBN - vstat(OUT), where FBN = REF + beta x (OUT - REF) for the
  tap that is on (INN while no tap is on),
* i = Isr tanh(gm(INP) vd / Isr), with Isr the rise or fall slew current,
* the folding nodes' pole fp(INP) and its doublet (bf, fq) against common
  mode,
* a doublet that takes the current to boost(OUT) times its value above its
  corner fd(OUT),
* the Miller integrator dV/dt = i / Cm(OUT), a zero tz(OUT) and the
  non-dominant pole f2(OUT) from V to OUT.

vstat is the static input that holds OUT, so the finite gain, the offset
against common mode and the output stage's headroom come from one table.
While OUT_EN is low, or until the bias has settled t_bias after BIAS_EN,
OUT is high-impedance and follows the load. After that the output gates
leave their clamp after a dead time that grows from t_release, with OUT at
its target, to t_release_fall or t_release_rise, with OUT half a supply
above or below it.

6.2 Parameters
~~~~~~~~~~~~~~

The model reads every parameter from a file that the model bench writes at
the corner (``python3 scripts/sikrail_model.py``, command bench ``model``).
Each parameter comes from its own block's run through the corner's header
and cells, fitted over frequency, and none is solved against the assembled
loop's crossing or phase. The block runs are listed below.

=================================== ===================================================
Parameters                          Block run
=================================== ===================================================
gm, fp, bf, fq against common mode  Input stage into AC-grounded summing nodes, 0 V to VDD in 0.1 V steps, fitted from 100 kHz to 20 MHz
Cm, boost, fd, f2, tz against OUT   Summing and output stages driven by a current at both summing nodes, in the input stage's share, with the real load, one AC run per level, fitted from 30 kHz to 20 MHz. Levels at 0.1 V + 0.3 V x k, 0.2 V, VDD - 0.2 V and VDD - 0.1 V, off the compared points
Output devices' gain against OUT    Follower DC sweep: each Miller capacitor is scaled by 1 + 1/A of the output device it spans, which matters near the rails
vstat against OUT                   Follower DC sweep, 0 V to VDD in 10 mV steps
beta for each tap                   String ratio of each tap, DC
Slew currents                       Largest current into the held summing nodes with INP 0.5 V above and below INN
t_bias, t_release and rail release  Macro transient: supply current within 1 % after BIAS_EN, output gates after OUT_EN, dead time before OUT slews from each rail
=================================== ===================================================

The model's unity-gain frequency is then a prediction, read from the
model's own response. The main
parameters of the clean-clone run are given below (Cm at VDD/2).

========= ========= ================ ============ ============ ==================
Corner    Cm (pF)   Slew rise / fall  t_bias (us)  t_release    Release from VDD
                    (V/us)                         (us)         / VSS (us)
========= ========= ================ ============ ============ ==================
tt        7.49      3.20 / 1.60      2.00         0.15         1.39 / 0
ss_cold   8.19      3.19 / 1.83      1.72         0.18         0.15 / 0
ss_hot    8.33      2.80 / 1.30      1.96         0.19         1.39 / 0
ff_cold   6.70      3.66 / 1.90      1.93         0.11         1.37 / 0
ff_hot    6.82      3.47 / 1.73      2.24         0.17         1.53 / 0
========= ========= ================ ============ ============ ==================

6.3 Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench then runs the model in Icarus as a follower closed through
INN with a 1 mV sine, reads its loop gain from the model's own response by
a DFT over whole periods, and compares its unity-gain frequency with the
transistors' loop bench (Tian's probe, gain-1 tap and fbn in the loop) at
0.3 V, VDD/2 and VDD - 0.3 V. The figures in MHz are given below.

========= ================ ================ ================ ===========
Corner    0.3 V            VDD/2            VDD - 0.3 V      Worst error
          model / transist model / transist model / transist
========= ================ ================ ================ ===========
tt        4.10 / 4.12      3.69 / 3.66      3.09 / 3.06      1.04 %
ss_cold   4.85 / 4.94      4.87 / 4.85      3.44 / 3.40      1.84 %
ss_hot    2.87 / 2.88      2.44 / 2.42      2.28 / 2.26      1.00 %
ff_cold   5.68 / 5.70      5.16 / 5.13      4.05 / 4.00      1.30 %
ff_hot    3.36 / 3.39      3.19 / 3.16      2.73 / 2.71      1.07 %
========= ================ ================ ================ ===========

The planted fault miller_caps_half_size sizes both Miller capacitors for
half the Miller capacitance. The clean-clone run shows the follower's phase
margin falling to 38.6 to 49.4 degrees at the five corners. The model bench
on a patched copy at tt (``signoff sim signoff/sikrail.toml model``) reads
Cm at VDD/2 as 3.78 pF against 7.49 pF, and the unity-gain frequency at
VDD/2 as 5.79 MHz against 3.69 MHz, still within 2.2 % of the
transistors.

6.4 Records
~~~~~~~~~~~

The records below come from the model alone (``make model-sfdr``) or with
the sequencer at 8 MHz (``make model-settling``, ``make model-wake``), with
parameter files written by the model bench at tt, at tt with VDD at 3.0
and 3.6 V, at ss_hot and at ff_hot. They were run once on this revision,
outside CI.

SFDR against output amplitude at tt, 3.3 V, for a 10 kHz sine with OUT
centred at VDD/2, is given below in dBc. SFDR is the fundamental against
the largest of harmonics 2 to 10.

=============== ======== ======== ======== ========
Amplitude (V)   Gain 1   Gain 2   Gain 4   Gain 8
=============== ======== ======== ======== ========
0.1             107.2    119.0    101.5    102.1
0.2             101.7    113.0    95.7     96.3
0.4             94.0     108.0    90.2     91.1
0.7             87.0     102.6    86.6     87.5
1.0             86.0     92.9     85.5     86.7
1.3             86.2     83.9     85.2     79.4
1.5             79.2     74.2     70.6     64.7
=============== ======== ======== ======== ========

At 1.5 V, where OUT runs from 0.15 V to VDD - 0.15 V, the static error near
the ends of the range is multiplied by the noise gain, so gain 8 loses the
most. The thd bench covers gain 1 at 1.5 V, and both give the 5th harmonic
as the largest.

==================================== ============ ============
Gain 1, 1.5 V, tt                    THD (dBc)    SFDR (dBc)
==================================== ============ ============
Transistors, thd bench               -77.6        81.4
Model                                -77.1        79.2
==================================== ============ ============

Gain settling runs from a gain write to OUT's last exit from 0.1 % of its
final value, with INP at 0.35 V, for all twelve changes between the four
gains. ready fell 0.275 us after every write and rose 4.525 us after it.
The slowest change of each case is given below.

=============== ============ ============== ================
Case            Change       Settling (us)  Before ready by
=============== ============ ============== ================
tt              8 to 1       2.84           1.69 us
tt, 3.0 V       8 to 1       2.84           1.69 us
tt, 3.6 V       8 to 1       2.87           1.66 us
ss_hot          1 to 8       3.75           0.78 us
ff_hot          1 to 8       3.03           1.50 us
=============== ============ ============== ================

Wake-up runs from en to OUT's last exit from 0.1 % of its final value, as
a follower at VDD/2 with the load returned to VSS and then to VDD while the
macro sleeps, as in the transistors' wakeup bench. The figures in us are
given below.

=============== ============ ============
Case            Load to VSS  Load to VDD
=============== ============ ============
tt              5.99         7.98
tt, 3.0 V       5.95         7.78
tt, 3.6 V       6.03         8.16
ss_hot          5.98         8.11
ff_hot          6.06         8.22
=============== ============ ============

The transistors' wakeup bench gives 6.59 and 8.34 us at tt (``signoff sim
signoff/sikrail.toml wakeup --corner tt``) and 8.61 us at ss_hot in the
clean-clone run (its worse case). The model is 0.4 to 0.6 us faster,
mostly from VSS, where the transistors slew up at about 1.8 V/us against
the 3.2 V/us of the model's 1 V step.

.. figure:: plots/model_wake.png

   OUT against time from en at tt for the three supplies, load to VSS while
   asleep, from the model.

7 Layout
--------

7.1 Summing stage
~~~~~~~~~~~~~~~~~

The summing stage is drawn by ``scripts/draw_layout.tcl`` in Magic from the
kit's sg13_hv devices and its cap_cmim generator, and ``make layout`` writes
build/gds/sikrail_summing.gds. The NMOS rows sit in a substrate guard ring
and the PMOS rows in one n-well with its own ring, and a tie strip runs
along every row. The folded sources MT1 and MT2 are interdigitated over two
rows of 9 fingers with the end drains at opposite sides, and the sinks MB1
and MB2 over two rows of 10 fingers in mirrored order, with a dummy finger
at each rail end. Each net has one vertical Metal3 trunk between the rows
and CAB, and every port is labelled on its trunk at the top edge. The cell
measures 177.6 um by 83.8 um (14,879 um2 by signoff's count).

.. figure:: plots/sikrail_summing_layout.png

   sikrail_summing as drawn: NMOS rows below, PMOS rows above, the Metal3
   trunks and CAB on the right.

The table below gives the follower's phase margin on the extracted layout
from ``signoff run signoff/sikrail_summing.toml`` (capacitance only), with
the former sinks of 20 x 10/5 um (1,246 fF of wiring) and the present sinks
of 10 x 12/8 um (1,118 fF). Every other block is schematic in both runs.

========= ====================== ======================
Corner    20 x 10/5 um (deg)     10 x 12/8 um (deg)
========= ====================== ======================
tt        66.8                   64.6
ss_cold   70.8                   68.8
ss_hot    70.0                   67.2
ff_cold   62.7                   61.6
ff_hot    61.3                   59.8
========= ====================== ======================

The extracted cell is clean in the kit's KLayout deck and matches the
schematic in LVS (17 devices, 11 ports). ``make rule-check`` measures LU.b
and the wide-metal spacing rules with ``scripts/rule_check.py``. On this
GDS every N+ area outside a well lies within 8.32 um of a substrate tie, no
line on Metal1 to Metal3 is wide, and the wide Metal4 and Metal5 lines of
the CAB connections have no neighbour within 0.96 um.

7.2 Input stage
~~~~~~~~~~~~~~~

The input stage is drawn by the same script into
build/gds/sikrail_input.gds. The NMOS devices share one substrate ring, and
the PMOS devices sit in five n-wells, one for each body net: VDD, the P
pair's common source SP, and the wells of MBYN (SN), M3P (XP) and MG1 (G1).
Each input pair takes two rows with the second row in mirrored order, so
both devices of a pair share one centroid. The N pair runs its fingers in
the order 1 2 2 1 1 2 2 1 over 14 fingers per row. Its rows end in drains,
so the dummy at each end stands on its own diffusion. The P pair alternates
two-finger units of MP1 and MP2 over 16 fingers per row, with a dummy tied
to SP at each end. The eight M2N units share one diffusion with MF1S and
MF2S at its ends, and the ten M2P units with MFC1 and MRNB.

RF1, RG1 and RR1 are built from one rhigh unit, 0.5 um by 13.5 um, with 16
units each in RF1 and RG1 and 20 in RR1. The 52 units stand side by side in
one row, interleaved in an order that is mirrored about its centre, so the
three resistors share one centroid and the ratios RF1/RR1 and RG1/RR1 that
set the level shift are held by matching. The units of each resistor are
joined in series on Metal2. Magic writes rhigh without nSD and EXTBlock, so
``scripts/rhigh_layers.py`` copies the array's pSD area onto both layers
once Magic has written the GDS. The cell measures 94.2 um by 268.7 um
(25,342 um2 by signoff's count).

.. figure:: plots/sikrail_input_layout.png

   sikrail_input as drawn, from the bottom: the NMOS ring, the P pair's
   well, the VDD well, the wells of MBYN, M3P and MG1, and the resistor
   array, with the Metal3 trunks on the right.

The table below compares the transconductance deviation on the extracted
layout, from ``signoff run signoff/sikrail_input.toml`` (capacitance only,
2,208 fF of wiring), with the schematic, from ``signoff sim
runs/sikrail_runs.toml gm`` at each corner. Both runs use the segmented
resistors, no estimated wire loads and the former sinks of the summing
stage (20 x 10/5 um), and every other block is schematic.
Splitting the resistors moved the tt figure from 3.78 % to 4.00 % on the
schematic, because each unit adds its own end resistance and RF1/RR1 went
from 0.796 to exactly 0.8.

========= =================== ==================
Corner    Schematic (%)       Extracted (%)
========= =================== ==================
tt        4.00                4.00
ss_cold   10.02               10.01
ss_hot    10.41               10.41
ff_cold   4.38                4.37
ff_hot    6.31                6.31
========= =================== ==================

The extracted cell is clean in the kit's KLayout deck and matches the
schematic in LVS (12 ports). On this GDS ``make rule-check`` finds every N+
area outside a well within 12.92 um of a substrate tie, and no wide line
on any metal.

7.3 Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of ``signoff/sikrail.toml`` that the drawn stages bear on most
were rerun on the schematics alone (``signoff sim signoff/sikrail.toml
BENCH --schematic``, no estimated wire loads) and compared below with the
clean-clone CI run, which takes both stages extracted. Each figure is the
worst of the five corners.

======================================= ============= ============= =========
Row                                     Schematic     Extracted     Corner
======================================= ============= ============= =========
Transconductance deviation              10.32 %       10.32 %       ss_hot
Phase margin, follower                  62.9 deg      59.7 deg      ff_hot
Phase margin, gains 2, 4, 8             69.2 deg      67.6 deg      ff_cold
Unity-gain frequency (stretch)          2.31 MHz      2.26 MHz      ss_hot
Input noise at 1 kHz                    52.5 nV/rtHz  52.5 nV/rtHz  ss_hot
THD                                     -72.1 dBc     -72.1 dBc     ss_hot
======================================= ============= ============= =========

Extraction costs the follower 2.7 to 3.6 degrees of phase margin at every
corner and the unity-gain frequency about 2.5 %, mostly from the wiring of
the summing stage's folding nodes. The transconductance, noise and THD
figures move by less than 0.01 %, 0.01 nV/rtHz and 0.2 dB. The wake-up, function,
gain, start-up and current rows were run on the extraction only.

8 Limitations
-------------

The unity-gain frequency falls by up to a third from low to high common
mode while the transconductance stays within 10 %. The model's block runs
show why: at the crossing the pairs' current into the summing nodes has
fallen below its 1 kHz value, and the output stage's transfer changes with
the output level, which is the common mode as a follower. It is 2.26 MHz
at ss_hot, so the 4 MHz stretch row is unmet, and CMRR reaches 71.8 dB
against the 75 dB stretch. The transconductance deviation reaches 10.3 %
at ss_hot, where the N ramp's half point sits at the upper edge of the
pairs' natural overlap.

The model matches the transistors' unity-gain frequency within 1.9 %. Its
phase margin follows the block runs, which leave out the gain-1 tap's
resistance and fbn's capacitance, and is 1.6 to 6.0 degrees above the
transistors' loop at the three points of the five corners (the most at
ss_cold, 0.3 V). Its static table comes from the follower, so the offset
against common mode is taken against OUT at every gain. Its slew currents
come from a 1 V step at VDD/2, and it wakes 0.4 to 0.6 us sooner than the
transistors. It has no noise.

ctrl_tb uses the model's parameters at tt only. At ss_hot the slowest gain
change (1 to 8) settles 0.78 us before ready rises. The flow's own LVS step
fails as installed and is not run, so the sequencer is judged by its
routing, its slack and its two benches.
