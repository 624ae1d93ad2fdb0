.. ===========================================================================
.. datasheet.rst  -  Sikrail rail-to-rail PGA buffer
.. ===========================================================================

Sikrail datasheet
=================

1 Description
-------------

Sikrail is a rail-to-rail input and output operational amplifier macro on
IHP SG13G2 sg13_hv devices, used as the programmable-gain buffer (gains 1,
2, 4 and 8) ahead of a microcontroller's ADC. It runs from 3.0 to 3.6 V at
-40 to 105 C. Complementary N and P input pairs work in weak inversion, and
each tail runs through a series device whose gate follows the other pair's
common source (saturation-point control), so the input transconductance
stays near its mean across the common-mode range. A folded cascode sums both
pairs and drives a class-AB output stage with Miller compensation. An rppd
string of eight 25.2 kOhm units (201 kOhm) with transmission-gate taps sets
the gain. A sequencer clocked at 8 MHz wakes the bias, releases the output
after the bias has settled, and raises ready once the output has settled.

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
for this revision (``signoff run`` on the seven configurations of
signoff/), with all six leaf cells extracted from their layouts
(capacitance only), unless a section names another run. Figures of the
model say so.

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
ff at 3.6 V, -40 and 105 C), from the clean-clone CI run with all six cells
extracted (capacitance only). For the rows that ``make review-crossings``
runs, the last column is the worst of the corners and the four crossings
of doc/design_review.rst section 5, and names where it lies.

============================================ ============= ============ ==========================
Parameter                                    Limit         tt           Worst, corners and
                                                                        crossings
============================================ ============= ============ ==========================
Gain error, gains 1 to 8                     1 % max       0.13 %       0.17 % (ss_hot)
Gain error, 20 mismatch samples              1 % max       0.22 %
Start-up, twelve common-mode points          0 stuck       0            0
Transconductance deviation, 0 V to VDD       12 % max      4.11 %       10.50 % (ss_cold)
Phase margin, follower                       55 deg min    69.8 deg     56.7 deg (ff, 3.0 V, 105 C)
Phase margin, gains 2, 4, 8                  55 deg min    68.5 deg     61.0 deg (ff, 3.0 V, 105 C)
Phase margin, local loops                    55 deg min    66.5 deg     59.3 deg (ff_hot)
THD, 10 kHz, 0.15 V to VDD - 0.15 V          -60 dBc max   -80.1 dBc    -76.6 dBc (ss_cold)
Input noise at 1 kHz, worst gain and level   60 nV/rtHz    41.6         49.8 (ss_hot)
Wake-up to 0.1 %                             10 us max     8.36 us      8.73 us (ff_hot)
Power-down current, ff_hot                   200 nA max                 11.4 nA
Quiescent current, gain 8                    250 uA max    198.4 uA
Model against transistors, UGF               10 % max      2.64 %       7.96 % (ff_hot)
CMRR, 0 V to VDD (stretch)                   75 dB min     70.4 dB
Unity-gain frequency (stretch)               4 MHz min     4.61 MHz     3.30 MHz (ss_hot)
Untrimmed offset, 3 sigma (reported)                       -1.10 to 1.27 mV
============================================ ============= ============ ==========================

The transconductance figures are without mismatch, and some mismatch
samples at tt, 3.6 V and 105 C exceed the specification's 12 %.

The CMRR figure is the worst of 20 mismatch samples and the offset the
3-sigma spread of 30, both at the typical corner. The gain-mismatch figure
is the worst of its 20 samples. The model's row is the worst of its four
common-mode points (section 6.3). The unity-gain frequency is the lowest
of every follower point from 0.15 V to VDD - 0.15 V, so it falls where the
output stage nears its rail.

The input noise at each gain is given below in nV/rtHz, with REF at VSS,
as the worst over INP from 0.15 V/gain to (VDD - 0.15 V)/gain (steps of
0.1 V at gains 1 and 2 and 0.2 V/gain above), with the INP of that worst
point. Gains 2 to 8 carry the string's own noise at their tap, which the
follower does not.

====== ====================== ====================== ======================
Gain   tt                     ss_hot                 ff_hot
====== ====================== ====================== ======================
1      37.9 (3.15 V)          45.3 (2.85 V)          41.6 (3.45 V)
2      41.6 (1.18 V)          49.8 (1.08 V)          45.1 (1.38 V)
4      39.8 (0.79 V)          47.6 (0.71 V)          44.1 (0.86 V)
8      35.9 (0.39 V)          43.2 (0.36 V)          39.9 (0.43 V)
====== ====================== ====================== ======================

The follower's unity-gain frequency at each corner is given below, in
MHz: the lowest of every follower point from 0.15 V to VDD - 0.15 V, and
the spread of the points from 0.3 V to VDD - 0.3 V, largest and smallest
over their mean. It is highest with the P pair on, where the sinks carry
the P pair's current as well as the branch's and the mirror pole at L2
lies higher, and lowest 0.15 V below VDD, where MOP carries about 230 uA
with 0.15 V of drain against a saturation voltage of about 0.2 V. The
4 MHz stretch row is missed there at ss_hot and ff_hot, and the spread
stays above 15 % (doc/failures.rst, note 37).

========= ============ ============ ============
Corner    Lowest       Spread,      Spread,
          (MHz)        highest (%)  lowest (%)
========= ============ ============ ============
tt        4.61         +18.4        -18.2
ss_cold   5.43         +19.8        -29.7
ss_hot    3.30         +22.6        -15.5
ff_cold   5.88         +19.6        -21.1
ff_hot    3.62         +16.5        -11.3
========= ============ ============ ============

The model's rising slew rate, the largest current into the summing nodes
over the Miller capacitance (model bench, section 6.2), is 3.89 V/us at tt
and 3.50 V/us at ss_hot. The model's falling slew understates the
transistors'. Their falling slew is well above half the rising one, and
their gain-1 falling step settles to 0.1 % about as fast as the rising one
(settling table below).

Two figures for the ADC behind the buffer come from ``make
review-settling`` and ``make review-psrr`` (runs/sikrail_runs.toml, all
six cells extracted), at tt and ss_hot. Settling is timed from the input
edge's midpoint (10 ns edges through 50 Ohm) until OUT stays within 0.1 %
and 0.01 % of the full-scale step (OUT from 0.15 V to VDD - 0.15 V) of its
final value, into the specification's load. The figures in us are given
below.

=========== ============ ============ ============ ============
Case        tt 0.1 %     tt 0.01 %    ss_hot 0.1 % ss_hot 0.01 %
=========== ============ ============ ============ ============
Gain 1 rise 1.36         2.65         1.40         1.85
Gain 1 fall 1.24         2.32         1.42         2.95
Gain 8 rise 2.75         3.73         3.58         5.20
Gain 8 fall 4.59         5.34         5.20         6.01
=========== ============ ============ ============ ============

The PSRR from VDD, input-referred, with INP at VDD/2 as a follower and with
OUT at VDD/2 at gain 8, is given below in dB.

=========== ========= ========= ========= ========= =========
Case        1 kHz     10 kHz    100 kHz   1 MHz     10 MHz
=========== ========= ========= ========= ========= =========
tt, gain 1  87.0      67.1      47.5      24.8      7.7
tt, gain 8  84.7      67.3      47.6      34.2      25.2
ss_hot, 1   82.0      63.8      44.2      20.9      7.2
ss_hot, 8   80.7      64.2      44.8      32.4      25.4
=========== ========= ========= ========= ========= =========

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
   point of the loop bench from 0.15 V, at the five corners.

.. figure:: plots/loop_tt.png

   Loop gain as a follower at 0.15 V, at the gm peak and at VDD - 0.15 V,
   and at gain 8.

.. figure:: plots/noise.png

   Input noise density at the worst gain and INP of the noise bench (gain 2,
   at tt and at ss_hot).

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
and TAP[3:0]. It steps every 1 ns (0.25 ns in its unity-gain frequency
bench), and its loop is

* vd = INP - FBN - vstat(OUT), where FBN = REF + beta x (OUT - REF) for the
  tap that is on (INN while no tap is on),
* i = Isr tanh(gm(INP) vd / Isr), with Isr the rise or fall slew current,
* the folding nodes' pole fp(INP) and two doublets (bf, fq and br, fr)
  against common mode, which carry the mirror's pole and zero and the pole
  at PDN,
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
the corner (``python3 model/sikrail_model.py``, command bench ``model``).
Each parameter comes from its own block's run through the corner's header
and cells, fitted over frequency, and none is solved against the assembled
loop's crossing or phase. The block runs are listed below.

=================================== ===================================================
Parameters                          Block run
=================================== ===================================================
gm, fp, bf, fq, br, fr against CM  Input stage into AC-grounded summing nodes, driven at INN where the follower's loop closes, 0 V to VDD in 0.1 V steps, fitted from 100 kHz to 20 MHz with each common mode started from its neighbour's fit
Cm, boost, fd, f2, tz against OUT   Summing and output stages driven by a current at both summing nodes, in the input stage's share, with the real load, one AC run per level, fitted from 30 kHz to 20 MHz. Levels at 0.1 V + 0.3 V x k, 0.2 V, VDD - 0.2 V and VDD - 0.1 V, off the compared points
Output devices' gain against OUT    Follower DC sweep: each Miller capacitor is scaled by 1 + 1/A of the output device it spans, which matters near the rails
vstat against OUT                   Follower DC sweep, 0 V to VDD in 10 mV steps
beta for each tap                   String ratio of each tap, DC
Slew currents                       Largest current into the held summing nodes with INP 0.5 V above and below INN
t_bias, t_release and rail release  Macro transient: supply current within 1 % after BIAS_EN, output gates after OUT_EN, dead time before OUT slews from each rail
=================================== ===================================================

The model's unity-gain frequency is then a prediction, read from the
model's own response. The main parameters of the clean-clone run are given
below (Cm at VDD/2).

========= ========= ================ ============ ============ ==================
Corner    Cm (pF)   Slew rise / fall  t_bias (us)  t_release    Release from VDD
                    (V/us)                         (us)         / VSS (us)
========= ========= ================ ============ ============ ==================
tt        6.21      3.89 / 1.96      3.26         0.11         1.33 / 0.00
ss_cold   6.77      3.86 / 1.80      3.49         0.17         0.09 / 0.00
ss_hot    6.92      3.50 / 1.40      3.90         0.16         1.38 / 0.01
ff_cold   5.56      4.57 / 2.18      3.12         0.09         1.26 / 0.00
ff_hot    5.64      4.96 / 1.73      3.48         0.12         1.86 / 0.03
========= ========= ================ ============ ============ ==================

The falling slew rates in this table understate the transistors' falling
slew, because the held summing nodes with 0.5 V of overdrive do not
reproduce the macro's falling edge (section 3).

6.3 Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench then runs the model in Icarus as a follower closed through
INN with a 1 mV sine, reads its loop gain from the model's own response by
a DFT over whole periods, and compares its unity-gain frequency with the
transistors' loop bench (Tian's probe, gain-1 tap and fbn in the loop) at
0.3 V, VDD/2, VDD - 0.3 V and the gm peak, none of them a level of the fit.
The figures in MHz are given below.

========= ============== ============== ============ ===================== ===========
Corner    0.3 V          VDD/2          VDD - 0.3 V  gm peak               Worst error
          model/trans.   model/trans.   model/trans. model/trans. (V)
========= ============== ============== ============ ===================== ===========
tt        7.87 / 7.84    6.73 / 6.65    5.29 / 5.43  5.63 / 5.72 (2.55)    2.64 %
ss_cold   10.02 / 10.15  10.68 / 10.47  6.23 / 6.24  10.29 / 10.04 (1.70)  2.44 %
ss_hot    5.44 / 5.53    4.30 / 4.24    3.73 / 3.95  5.77 / 5.73 (0.55)    5.64 %
ff_cold   10.35 / 10.29  9.37 / 9.24    6.70 / 6.79  8.69 / 8.59 (2.15)    1.33 %
ff_hot    5.68 / 5.49    4.81 / 4.82    4.08 / 4.43  4.14 / 4.48 (3.25)    7.96 %
========= ============== ============== ============ ===================== ===========

The planted fault miller_caps_half_size sizes both Miller capacitors for
half the Miller capacitance (31 um square), in the schematic and the
drawing alike, so the extracted stage carries them. It takes the
follower's margin below its limit at every corner, so the fault runs the
loop bench at tt alone: 46.1 degrees in the clean-clone run, against
69.8 degrees without it.

6.4 Records
~~~~~~~~~~~

The records below come from the model alone (``make model-sfdr``) or with
the sequencer at 8 MHz (``make model-settling``, ``make model-wake``), with
parameter files written by the model bench at tt, at tt with VDD at 3.0
and 3.6 V, at ss_hot and at ff_hot. They were run once, outside CI, on the
revision before the bandwidth redesign of doc/failures.rst note 37, with
that revision's circuit and model (one fold doublet, fold driven at INP),
and were not run again on this revision. Each gives its figures whether or
not they meet a row.

SFDR against output amplitude at tt, 3.3 V, for a 10 kHz sine with OUT
centred at VDD/2, is given below in dBc. SFDR is the fundamental against
the largest of harmonics 2 to 10.

=============== ======== ======== ======== ========
Amplitude (V)   Gain 1   Gain 2   Gain 4   Gain 8
=============== ======== ======== ======== ========
0.1             109.0    117.9    100.4    100.1
0.2             103.6    111.5    94.6     94.3
0.4             94.1     105.9    88.7     88.2
0.7             87.0     105.2    84.5     83.7
1.0             86.2     93.9     83.0     82.4
1.3             87.5     86.6     84.0     84.7
1.5             79.8     75.6     71.4     65.7
=============== ======== ======== ======== ========

At 1.5 V, where OUT runs from 0.15 V to VDD - 0.15 V, the static error near
the ends of the range is multiplied by the noise gain, so gain 8 loses the
most. The thd bench covers gain 1 at 1.5 V, where the model's largest
harmonic is the 5th.

==================================== ============ ============
Gain 1, 1.5 V, tt                    THD (dBc)    SFDR (dBc)
==================================== ============ ============
Transistors, thd bench               -75.3        78.5
Model                                -77.3        79.8
==================================== ============ ============

Gain settling runs from a gain write to OUT's last exit from 0.1 % of its
final value, with INP at 0.35 V, for all twelve changes between the four
gains. ready fell 0.275 us after every write and rose 4.525 us after it.
The slowest change of each case is given below.

=============== ============ ============== ================
Case            Change       Settling (us)  Before ready by
=============== ============ ============== ================
tt              8 to 1       3.25           1.28 us
tt, 3.0 V       8 to 1       3.27           1.25 us
tt, 3.6 V       8 to 1       3.23           1.29 us
ss_hot          8 to 1       4.07           0.46 us
ff_hot          8 to 1       3.70           0.82 us
=============== ============ ============== ================

Wake-up runs from en to OUT's last exit from 0.1 % of its final value, as
a follower at VDD/2 with the load returned to VSS and then to VDD while the
macro sleeps, as in the transistors' wakeup bench. The figures in us are
given below, with the transistors' from the clean-clone run beside them.

=============== ============ ============ ========================
Case            Load to VSS  Load to VDD  Transistors, VSS / VDD
=============== ============ ============ ========================
tt              8.65         11.00        6.74 / 8.46
tt, 3.0 V       8.21         8.49
tt, 3.6 V       9.08         11.94
ss_hot          7.30         10.87        7.23 / 8.81
ff_hot          6.95         8.96         6.86 / 8.73
=============== ============ ============ ========================

The model wakes up to 2.5 us later than the transistors, so three of its
cases pass the 10 us of the wakeup row, which the transistors meet. Its
slew currents now come from the held summing nodes with INP 0.5 V from
INN, and its dead time from the macro's release, and the two together
overstate the time OUT needs to leave a rail. The wakeup row is judged on
the transistors only.

.. figure:: plots/model_wake.png

   OUT against time from en at tt for the three supplies, load to VSS while
   asleep, from the model.

7 Layout
--------

All six leaf cells are drawn in Magic by ``layout/draw_layout.tcl`` from
the kit's sg13_hv devices, rppd and rhigh resistors and cap_cmim
capacitors. Every device region sits in a guard ring with a tie strip
along each row, and every net has one vertical Metal3 trunk, on which each
port is labelled at the top edge. ``make layout`` writes each cell's GDS
and its LEF abstract (pins on Metal3, the rest under obstructions), and
each cell's own configuration, signoff/CELL.toml, checks DRC, LVS, the
LEF and one row on the extracted cell. The table below gives each cell's
size from its LEF, its area by signoff's count and its pins.

================ ================ ========== ================================================
Cell             Size (um)        Area (um2) Pins
================ ================ ========== ================================================
sikrail_input    138.00 x 274.59  37,939     INP INN NDP NDN PDP PDN VBN VBP EN ENB VDD VSS
sikrail_summing  260.96 x 130.64  34,178     NDP NDN PDP PDN OP ON VBNC VBP VBPC VT VTG L2
                                             L2G VDD VSS
sikrail_output   92.60 x 123.53   11,442     OP ON OUT VBN VBP VABP VABN EN ENB OEN OENB VDD
                                             VSS
sikrail_fbstring 86.40 x 260.41   22,551     OUT FBN REF EN TAP0 TAP0B TAP1 TAP1B TAP2 TAP2B
                                             TAP3 TAP3B VDD VSS
sikrail_bias     51.94 x 31.62    1,658      IREF EN ENB VBN VBNC VBP VBPC VDD VSS
sikrail_lshift   50.54 x 45.35    2,307      IN OUT OUTB VDDD VDD VSS
================ ================ ========== ================================================

The macro's six level shifters are one cell, instanced six times by
spice/sikrail.spice. ``make rule-check`` measures LU.b and the wide-metal
spacing rules on all six GDS files with ``layout/rule_check.py``. Every N+
area outside a well lies within 12.92 um of a substrate tie in the input
stage, 13.06 um in the summing stage, and under 5 um in the other four.

7.1 Summing stage
~~~~~~~~~~~~~~~~~

The summing stage is drawn by ``layout/draw_layout.tcl`` in Magic from the
kit's sg13_hv devices and its cap_cmim generator, and ``make layout`` writes
build/gds/sikrail_summing.gds. The NMOS rows sit in a substrate guard ring
and the PMOS rows in one n-well with its own ring, and a tie strip runs
along every row. The folded sources MT1 and MT2 (6.3/14 um, 10 fingers
each) and the sinks MB1 and MB2 (21.5/9 um, 10 fingers each) are each
placed common-centroid over two rows. Each row holds five fingers of both
devices in the order ABBAABBAAB, and the second row holds its mirror, so
both devices' centroids sit at the middle of the pair of rows. The rows end
in drains, so the dummy at each end stands on its own diffusion. Under the
sinks the PDN and PDP buses run with the VSS bus between them, and under
the top sources NDN and NDP with VDD between them, and the folding nodes'
trunks alternate with supply and bias trunks (doc/failures.rst, note 40).
CAB couples OP to ON, and CL2 (5.8 pF) loads L2 through RL2 (8.6 kOhm, two
rppd units of 1 by 16.5 um in an array with a dummy at each end) for the
bottom mirror's own loop. The top
sources' gates (VTG) and the sinks' gates (L2G) leave the cell on pins of
their own and are joined to VT and L2 above it, so that the loops bench can
break both local loops. Each net has one vertical Metal3 trunk between the
rows and the capacitors, and every port is labelled on its trunk at the top
edge. The cell measures 260.96 um by 130.64 um (34,178 um2 by signoff's
count).

.. figure:: plots/sikrail_summing_layout.png

   sikrail_summing as drawn: NMOS rows below, PMOS rows above, the Metal3
   trunks, CAB and CL2 on the right.

The table below gives the follower's phase margin from ``signoff run
signoff/sikrail_summing.toml`` in the clean-clone CI run, with the summing
stage extracted (capacitance only) and every other block schematic, beside
the macro's own run with all six cells extracted.

========= ======================= =======================
Corner    Summing extracted (deg)  All extracted (deg)
========= ======================= =======================
tt        68.2                    69.8
ss_cold   73.0                    75.7
ss_hot    69.3                    69.9
ff_cold   64.7                    65.8
ff_hot    57.9                    58.7
========= ======================= =======================

The extracted cell is clean in the kit's KLayout deck and matches the
schematic in LVS (15 ports). ``make rule-check`` measures LU.b and the
wide-metal spacing rules with ``layout/rule_check.py``. On this
GDS every N+ area outside a well lies within 13.06 um of a substrate tie,
no line on Metal1 to Metal3 is wide, and the wide Metal4 and Metal5 lines
of the capacitors' connections have no neighbour within 0.96 um.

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
two-finger units of MP1 and MP2 (37/1.35 um) over 16 fingers per row, with a
dummy tied to SP at each end. The pairs' gate buses run with a quiet bus
(VSS under the N pair, SP under the P pair) between INN and INP, and the P
pair's drain buses with SP between PDN and PDP. The 17 M2N units share one
diffusion with MF1S at its end, MF2S stands on its own, and the 20 M2P
units share one with MFC1 and MRNB.

RF1, RG1 and RR1 are built from one rhigh unit, 0.5 um by 13.5 um, with 16
units each in RF1 and RG1 and 20 in RR1. The 52 units stand side by side in
one row, interleaved in an order that is mirrored about its centre, so the
three resistors share one centroid and the ratios RF1/RR1 and RG1/RR1 that
set the level shift are held by matching. The units of each resistor are
joined in series on Metal2. Magic writes rhigh without nSD and EXTBlock, so
``layout/resistor_layers.py`` copies the array's pSD area onto both layers
once Magic has written the GDS. The cell measures 138.0 um by 274.6 um
(37,939 um2 by signoff's count).

.. figure:: plots/sikrail_input_layout.png

   sikrail_input as drawn, from the bottom: the NMOS ring, the P pair's
   well, the VDD well, the wells of MBYN, M3P and MG1, and the resistor
   array, with the Metal3 trunks on the right.

The table below gives the transconductance deviation from ``signoff run
signoff/sikrail_input.toml`` in the clean-clone CI run, with the input
stage extracted (capacitance only) and every other block schematic, beside
the macro's run with all six cells extracted.

========= =================== ==================
Corner    Input extracted (%) All extracted (%)
========= =================== ==================
tt        4.21                4.11
ss_cold   10.56               10.50
ss_hot    10.32               10.15
ff_cold   4.97                3.00
ff_hot    9.68                9.36
========= =================== ==================

The extracted cell is clean in the kit's KLayout deck and matches the
schematic in LVS (12 ports). On this GDS ``make rule-check`` finds every N+
area outside a well within 12.92 um of a substrate tie, and no wide line
on any metal.

7.3 Output stage
~~~~~~~~~~~~~~~~

The output stage carries the load current and is where latch-up would
start, so each output device stands in a double guard ring. MON (80/0.5 um,
16 fingers) sits in a P+ ring to VSS inside an N+ ring in its own n-well
to VDD, and MOP (160/0.5 um, 16 fingers) in an N+ ring to VDD inside a P+
ring to VSS. Each output device is split in two halves with its
translinear reference (MRN1, MRP1, four narrow fingers each) between
them. The translinear pairs set
the quiescent current through their match, so each is split in halves and
placed ABBA: MABN with MRN2 in one row with a dummy at each end, and MABP
with MRP2 over four small n-wells (OP, RP1, RP1, OP), because each of
these PMOS devices has its well at its own source. The zero resistors RZP
and RZN are two rppd units of 1 by 16.5 um each in one array with a dummy
at each end, and the Miller capacitors CC1 and CC2 are 44 um square MIMs
with their top plates on OUT. The wells at OP and RP1 add 18 fF and 17 fF
of junction capacitance, which the extraction leaves out, so both sit in
spice/sikrail_wells.spice.

.. figure:: plots/sikrail_output_layout.png

   sikrail_output as drawn, from the bottom: the NMOS double ring, the four
   wells of MABP and MRP2, the PMOS double ring and the rppd array, with
   the Metal3 trunks and both Miller capacitors on the right.

The table below gives the THD row from ``signoff run
signoff/sikrail_output.toml`` (output stage extracted, every other block
schematic) beside the macro's run with all six cells extracted.

========= =========================== ===========================
Corner    Output extracted (dBc)      All extracted (dBc)
========= =========================== ===========================
tt        -81.18                      -80.05
ss_cold   -77.42                      -76.63
ss_hot    -84.33                      -83.20
ff_cold   -81.29                      -80.54
ff_hot    -81.31                      -80.40
========= =========================== ===========================

The ff_hot corner of the stage's own limits names no core supply, so the
THD bench runs there at its nominal 1.2 V.

7.4 Feedback string
~~~~~~~~~~~~~~~~~~~

The eight rppd units of the string (2 by 194 um each) stand in one array in
one orientation, with a dummy tied to VSS at each end, in the order
X A B A C D A B A X. A is the four units from OUT to N4, B the two from N4
to N6, C the unit from N6 to N7 and D the unit from N7 to BOT. A, B and the
pair C and D each have their centroid at the array's centre, so a linear
gradient along the array moves none of the gain ratios but gain 8's. OUT,
N4, N6 and BOT leave at the bottom heads and N7 at the top, so the REF
switch (MREF, 40/0.45 um in eight fingers) and the transmission gates of
OUT, N4 and N6 stand below the array and the gate of N7 above it, each
with its FBN strip shared. CLEAD (38 um) and CLEAD4 (20 um) stand in the
capacitor column. The first drawing, with the units in order (X A A A A B B
C D X), gave 0.290 % on the gain row at tt, and the interleaved order
0.250 %.

.. figure:: plots/sikrail_fbstring_layout.png

   sikrail_fbstring as drawn: the REF switch and the lower transmission
   gates, the rppd array, the upper gate, the trunks and the two lead
   capacitors.

The gain row (20 mismatch samples at tt) is 0.317 % on the extracted
string (``signoff run signoff/sikrail_fbstring.toml``) and 0.219 % in the
macro's run with all six cells extracted, against 1 %. FBN carries 110 fF of
wiring, against the 20 fF estimate, of which 47 fF couples to OUT and
36 fF to REF from the full-height port trunks beside it.

7.5 Bias cell
~~~~~~~~~~~~~

The two 1:1:1 mirrors set every current of the op-amp, so both are common
centroid. Each device of M0, M1 and M7 (NMOS) and of M2, M3 and M5 (PMOS)
is two 1 um fingers, placed in the order M1 M7 M0 M0 M7 M1 with a dummy at
each end. The line diodes M4, M6 and M8 and the power-down pulls sit in the
row above each mirror. The quiescent current at tt is 194.8 uA with the
bias cell extracted (``signoff run signoff/sikrail_bias.toml``) and
198.4 uA in the macro's run, against 250 uA.

.. figure:: plots/sikrail_bias_layout.png

   sikrail_bias as drawn: the NMOS mirror and pulls below, the PMOS mirror
   and pulls above, and the trunks on the right.

7.6 Level shifter
~~~~~~~~~~~~~~~~~

All 18 devices of the level shifter are sg13_hv. The input inverter's PMOS
MI1 has its own n-well at VDDD, and MU's well is at VDD. The VDDD-loss
detector works by charge sharing from S into D, so D must stay light: its
devices stand at the ends of the facing NMOS and PMOS rows, every row is
pushed against the trunks, and D's trunk stands first. The drawn D still
carries 12.9 fF of wiring, so CS is 8 um square (about 100 fF, note 35 of
doc/failures.rst). The power-down current at ff_hot with VDDD absent, the
level shifter's own row, is 5.83 nA (``signoff run
signoff/sikrail_lshift.toml``), against 200 nA.

.. figure:: plots/sikrail_lshift_layout.png

   sikrail_lshift as drawn: the NMOS ring below, the VDD and VDDD wells
   above, the trunks and CS on the right.

The level shifter's own bench (``signoff sim runs/sikrail_runs.toml
lshift_check --corner CORNER``) was run on the extracted cell at the five
corners. The table gives its worst delay into 50 fF and the time to the
off state after VDDD is lost in 100 us.

========= =================== =======================
Corner    Worst delay (ns)    VDDD lost, to off (us)
========= =================== =======================
tt        6.15                0
ss_cold   9.91                0
ss_hot    11.05               0
ff_cold   3.62                0
ff_hot    5.02                0
========= =================== =======================

7.7 Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Section 6 of doc/design_review.rst gives every analog row on the
schematics and on all six cells extracted. Extraction costs the follower 3.7 degrees of phase margin at ff_hot (62.4 to 58.7 degrees), most of it in the summing stage's wiring, and the lowest unity-gain frequency 7 % at ss_hot (3.53 to 3.30 MHz). THD moves by 0.9 dB at most and the noise by less than 0.1 nV/rtHz.

8 Limitations
-------------

The unity-gain frequency still falls from low to high common mode. With
the P pair on, the sinks carry its current and the mirror pole at L2 is
higher, and 0.15 V below VDD the output device MOP has 0.15 V of drain
against a saturation voltage of about 0.2 V at its 230 uA. The lowest
follower point, VDD - 0.15 V, gives 3.30 MHz at ss_hot, so the 4 MHz
stretch row stays unmet there after the three attempts of doc/failures.rst
note 37, and the spread over 0.3 V to VDD - 0.3 V stays above 15 %. CMRR
reaches 70.4 dB (worst of 20 samples) against the 75 dB stretch.

The lead capacitors at the gain-2 and gain-4 taps flatten the feedback
ratio at those gains only. After a 1.5 V step at gain 4 and ss_hot, OUT
still moves by 0.8 mV in the 2 us before the level is read (function
bench), so large steps at gain 4 settle near the end of the sequencer's
4 us wait.

The model matches the transistors' unity-gain frequency within 8.0 % at
four points that are not levels of its fit. Its error is largest near VDD
at ff_hot (VDD - 0.3 V and the gm peak), where the output stage nears its
rail and the
summing nodes' share of the current at the crossing differs from its share
at low frequency, which the model's single output path does not carry. Its static table comes from the
follower, so the offset against common mode is taken against OUT at every
gain. It has no noise, and it leaves out the feedback doublet of the lead
capacitors at gains 4 and 8.

ctrl_tb uses the model's parameters at tt only. The model's wake-up is up
to 2.5 us slower than the transistors' (section 6.4). The flow's own LVS
step fails as installed and is not run, so the sequencer is
judged by its routing, its slack and its two benches.
