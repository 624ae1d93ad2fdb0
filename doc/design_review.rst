.. ===========================================================================
.. design_review.rst  -  Plan review findings and the runs that cover them
.. ===========================================================================

Design review
=============

1 Scope
-------

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked failing cases by hand and reported
only faults that they could show. A second review of the plan added cases
C1 to C3. The table in section 2 gives each finding, its severity, the fix
as built in the first cut, and the run that covers it with its result.
Rows F1 to F10 come from the review of the first cut, rows G1 to G8
from the review of the built macro, and rows H1 to H6 from the review of
the repairs.

Results are from the schematic at the typical corner (tt, 3.3 V, 27 C)
unless a corner is named. Runs named ``signoff sim`` use
``signoff/sikrail.toml``; runs named ``make review-*`` use
``runs/sikrail_runs.toml``, except ``make review-schematic``, which runs
``signoff/sikrail.toml`` on the schematics. None of them is part of CI.

2 Findings
----------

The findings are listed in the order of the plan review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Run and result
   * - R1
     - Saturation-point release not referenced to VDD. Aligned at 3.3 V,
       the N and P ramps part at 3.0 V and 3.6 V and further at ss_cold
       and ff_hot.
     - Blocks gm_flatness
     - Each follower's shift carries I_R = (VDD - Vrep) / RR1 through an
       rhigh resistor, with Vrep from a replica of both series devices
       (row F1).
     - ``make review-gm``: 3.5 %, 3.8 % and 5.6 % at 3.0, 3.3 and 3.6 V
       (tt), 10.0 % at ss_cold and 6.0 % at ff_hot. The first cut gave
       28.8 %, 5.1 %, 19.8 %, 34.3 % and 45.1 %.
   * - R2
     - Weak-inversion gm is proportional to current, so square-law ramps
       dip by 44 % mid-window or hump by 55 %.
     - Blocks gm_flatness
     - Series devices M3N (2/4) and M3P (7/4) set the ramp slopes, and
       both followers keep their body-effect slope (about 0.85), so the
       two ramps stay complementary as they move.
     - gm bench: 3.8 % at tt. The weighted sum I_N/1.16 + I_P/1.43 from
       the ramps run deviates 10.1 %, so the slope factors of the built
       pairs differ from the plan's.
   * - R3
     - Equal tails give plateaus 1.23 times apart.
     - Risks gm_flatness
     - P pair wells tied to their common source. P tail 18.6 uA against
       16 uA for the N tail, P pair of 400 um2 per device.
     - gm bench: 206.3 uS at 0.2 V against 203.8 uS at 3.1 V, 1.2 % apart
       at tt. With 20 uA in the P tail they were 7.0 % apart.
   * - R4
     - A large differential input turns both tails off and the amplifier
       stalls.
     - Blocks normal use
     - Keepers of 0.25 uA hold each common source defined, and a bypass
       device across each series device turns on when the two common
       sources come within about 1.1 V of each other, which happens only
       for inputs far apart.
     - function bench: wake at gain 1 with INP at 0.3 V, steps to
       VDD - 0.3 V and back, gain 1 to 8 and 8 to 1 at INP 0.3 V. No stall
       at any of the five corners; gain error 0.14 % at tt and 0.62 % at
       ff_hot.
   * - R5
     - Noise budget 2.7 times over with 60 um2 input devices.
     - Blocks noise
     - N inputs 700 um2, P inputs 400 um2, folded-cascode sources 350 um2
       and sinks 400 um2, all with long channels.
     - noise bench: 47.2 nV/rtHz worst at tt (0.3 V). ``make
       review-noise`` at ss_hot: 59.8 nV/rtHz at 0.3 V and 51.2 nV/rtHz at
       VDD - 0.3 V, each device's share listed in the run log. Inside the
       gm hole of R1 the figure reaches 91.6 nV/rtHz at ss_hot and 85.1 at
       ff_hot, listed in signoff/pending. ``make review-noise-device``: one
       sg13_hv_nmos of 20/3 um at 1.00 uA (gm/Id 19.9 /V) gives
       86.6 nV/rtHz at 1 kHz and 27 C, against the hand figure of
       85 nV/rtHz. The noise row now covers every gain (G2), and the
       budget was made again from the shares at each gain's worst point.
   * - R6
     - A lead capacitor below the gain-2 tap costs 20 to 35 degrees.
     - Risks phase_margin_gain
     - cap_cmim of 1.5 pF from OUT to the gain-2 tap only.
     - loop bench: 81.2, 78.8 and 93.0 degrees at gains 2, 4 and 8 at tt,
       73.0 degrees worst (ff_cold). ``make review-lead-cap`` at ff_cold,
       gain-2 margin for 0, 0.5, 1.0, 1.5, 2.0, 2.5 and 3.0 pF: 34.3,
       59.4, 73.0, 77.8, 78.7, 78.3 and 77.5 degrees. The built 1.5 pF
       sits on the flat top, and the margin falls below 55 degrees only
       under about 0.5 pF. After the noise resizing (G2) the capacitor is
       2.2 pF, with 0.4 pF at the gain-4 tap (notes 19 and 29 of
       doc/failures.rst): loop bench in the clean-clone CI run, worst gain
       margin 73.4 degrees at tt and 66.2 degrees at ff_hot. ``make
       review-lead-cap`` at ff_cold with the 0.4 pF in place, gain-2
       margin for 0 to 4 pF in 0.5 pF steps: 31.6, 49.0, 60.3, 66.7, 70.0,
       71.8, 72.8, 73.3 and 73.6 degrees. A larger capacitor buys little
       margin at gain 2 and slows gain 4 (note 29).
   * - R7
     - The gain-1 TG inside the follower loop adds 18 degrees of lag at
       ss_cold if it is minimum size.
     - Risks phase_margin
     - Gain-1 TG of 5 um NMOS and 12 um PMOS, at most 988 Ohm at ss_cold
       and 1177 Ohm at ss_hot over FBN from 0 V to VDD.
     - fbstring_check (``make fbstring-check``); loop bench: 64.8 degrees
       worst as a follower at tt, 59.7 degrees at ff_hot. ``make
       review-tg-width`` at VDD/2 with the gain-1 TG at 0.5, 1 and 2 times
       its width, after the noise resizing (note 19 of doc/failures.rst):
       80.0, 81.9 and 82.5 degrees at ss_cold, 71.0, 72.3 and 72.9
       degrees at ss_hot, with the unity-gain frequency at 3.84 and
       1.87 MHz. Halving the TG costs 1.8 and 1.3 degrees.
   * - R8
     - A clamp to VSS would sink 180 uA from the load in power-down.
     - Risks powerdown_current
     - OUT_EN low holds both output gates off, so OUT is high-impedance,
       and the string's REF switch opens.
     - powerdown bench, load in place, IREF on and off: 4.85 nA at
       ff_hot.
   * - R9
     - Without VDDD the level shifters keep a random state.
     - Product fault
     - A VDD-domain detector in each shifter forces OUT low whenever VDDD
       is absent.
     - lshift_check on the extracted cell at the five corners (``signoff
       sim runs/sikrail_runs.toml lshift_check``): VDD ramps of 1 and
       100 us with VDDD at 0 and VDDD lost in 1 and 100 us while running
       all end in the off state by the end of the ramp or loss (0 us), at
       most 1.29 nA per shifter (ff_hot). The drawn node D first left the
       slow loss 3 to 4 us late at 105 C, and CS grew to 8 um square
       (note 35 of doc/failures.rst). The detector holds its state on a
       capacitor, so a bench must start from 0 V supplies to test VDDD
       loss, and the powerdown bench now does.
   * - R10
     - VDD alone misses the VDDD leakage.
     - Risks powerdown_current
     - The row is the sum of both pins.
     - powerdown bench prints both: 1.58 nA at VDD and 0.06 nA at VDDD.
   * - R11
     - The 4 MHz stretch is out of reach at ss_hot.
     - Minor (stretch)
     - Cc is not trimmed against the phase margin.
     - loop bench in the clean-clone CI run, extracted input and summing
       stages: 3.06 MHz at tt and 2.26 MHz at ss_hot, 4.00 MHz at
       ff_cold, so the stretch row is unmet at four corners.
   * - C1
     - The wake-up row passes even if the op-amp never wakes, because
       the load holds OUT at its final value.
     - Blocks wakeup
     - The wakeup bench returns the load to VSS, then to VDD in a second
       wake-up, times the last exit from the 0.1 % band and fails if OUT
       does not end at INP.
     - wakeup bench: 6.95 us at tt (the run from VDD), 7.27 us worst
       (ff_cold).
   * - C2
     - ready rises before OUT settles after a wake-up at gain 8.
     - Product fault
     - READY_WAIT of 32 cycles (4 us) after out_en.
     - ``make review-wake-gain8`` at ss_hot: OUT within 0.032 % of its
       final value when ready rises.
   * - C3
     - ready stays high through a gain change.
     - Product fault
     - ready falls before the new tap turns on and the full READY_WAIT
       restarts on every change. The longest delay from a gain write to
       ready falling is three cycles (375 ns).
     - seq_check (``make seq-check``): ready falls 125 ns before the new
       tap. ctrl_tb checks ready against every gain write on every cycle
       (0 failures), and the planted fault ready_kept_through_gain_change
       makes it fail.
   * - F1
     - gm flat at tt and 3.3 V only. The ramps' half points part with
       supply, process and temperature.
     - Blocks gm_flatness, thd, noise
     - Each follower adds I_R x 215 um of rhigh to its shift, with
       I_R = (VDD - Vrep) / RR1 from a replica of both series devices at
       their ramp density and one weak-inversion drop (sikrail_input,
       note 8 of doc/failures.rst). Both ramps then move with VDD and
       with the series devices' thresholds.
     - ``make review-gm``: met at all nine cases of section 4, worst
       10.5 % at ss_cold. N50 - P50 stays within 0.1 V of its tt value
       (0.14 V) at 3.0 and 3.6 V, ff_cold, ff_hot and ff at 3.0 V, 105 C,
       but not at ss_cold (-0.05 V), ss_hot (0.31 V) and ss at 3.6 V,
       -40 C (-0.02 V).
   * - F2
     - The rail ends lose gm at the fast, hot corner (105 uS at 0 V
       against a mean of 191 uS).
     - Blocks gm_flatness
     - Folding levels moved (sikrail_bias M8 W/L 1/7, M6 W/L 1/5) and the
       top sources regulated, so each pair's drain keeps 0.18 V or more
       at its own rail (note 9 of doc/failures.rst).
     - gm bench at ff_hot: 162 uS at 0 V and 177 uS at VDD against a mean
       of 171 uS; at ff, 3.0 V, 105 C the deviation is 8.8 %. The drain
       keeps 0.182 V at ff_hot against a saturation voltage of 0.133 V,
       so V_DS exceeds 0.15 V but V_DS - V_DSsat is only 0.05 V there.
   * - F3
     - The summing stage's output branch ran from 14 to 6 uA over common
       mode, and the unity-gain frequency with it.
     - Blocks model_ugf
     - Regulated top sources and a left branch without the floating
       source: 5.9 to 6.0 uA over common mode at tt, within 2.6 % at every
       corner (note 9 of doc/failures.rst).
     - loop bench in the clean-clone CI run: unity-gain frequency at
       every point. With gm within 4.5 % at ff_cold it still falls from
       5.7 MHz at 0.3 V to 4.0 MHz at 3.3 V, and at tt from 4.1 to
       3.1 MHz. The model's block runs show why: at the crossing the pairs'
       current into the summing nodes has fallen below its 1 kHz value, and
       the output stage's transfer changes with the output level, which is
       the common mode as a follower (at tt the pole and zero that the
       model needs move from 8.5 MHz and 4.5 ns at 0.3 V to 4.7 MHz and
       10.5 ns at 3.0 V). The model takes these at each level, and the
       model bench agrees with the transistors' loop within 1.9 % at the
       five corners (datasheet section 6.3).
   * - F4
     - Noise misses at the P end at both hot corners.
     - Blocks noise
     - Folded sinks (MB1, MB2) of 10 x 12/8 um, W/L 15 at 960 um2, in
       place of 20 x 10/5 um, so their gm falls by a quarter at the same
       current. The floating source is out of the signal path, and the P
       end is budgeted from the shares of ``make review-noise`` (note 13
       of doc/failures.rst).
     - noise bench with the extracted summing stage: 52.4 nV/rtHz at
       ss_hot (1.0 V), 47.4 at ff_hot (0.3 V) and 42.5 at tt, against
       59.8, 53.3 and 48.4 before. ``make review-noise`` at ss_hot, 0.9 V:
       24.5 nV/rtHz from each sink (31.7 before) and 25.8 from each P
       input. The sinks keep at least 0.059 V of V_DS - V_DSsat from
       0.3 V to VDD - 0.3 V at the five corners (scratch operating
       points). Extracted follower margin 59.8 degrees at ff_hot and
       61.6 at ff_cold. Superseded by G2, which covers every gain.
   * - F5
     - The loop bench checked the follower at three common-mode points
       and missed the transition, where gm peaks.
     - Risks phase_margin
     - The loop bench runs the follower every 0.3 V from 0.3 V to
       VDD - 0.3 V and at the gm peak and dip. A second op-amp in the
       deck, with ammeters on the pair drains, finds them from
       I_N/1.16 + I_P/1.43 in a DC sweep. It places the ss_cold hole at
       1.48 V, where the gm bench has its minimum at 1.5 to 1.6 V.
     - loop bench in the clean-clone CI run, extracted input and summing
       stages, worst follower margin and unity-gain frequency: 64.8
       degrees and 3.06 MHz at tt, 68.7 degrees and 3.40 MHz at ss_cold,
       67.4 degrees and 2.26 MHz at ss_hot, 61.5 degrees and 4.00 MHz at
       ff_cold, 59.7 degrees and 2.71 MHz at ff_hot. Each point's figures
       are printed as pm_deg_TAG and ugf_mhz_TAG. Superseded by G4, which
       finds the peak and dip by the gm bench's own method.
   * - F6
     - The loop bench's operating point at ss_cold came from ngspice's
       transient fallback.
     - Risks phase_margin
     - A nodeset of INN, OUT and the op-amp output at their expected
       values. The gm copy has supplies of its own and is off during the
       loop cases (note 11 of doc/failures.rst).
     - loop bench at tt, ss_cold, ss_hot, ff_cold and ff_hot: every
       operating point found by gmin stepping, no transient
       fallback.
   * - F7
     - The cross-coupled tail control has a latched-off state, and
       start-up was shown only at 0.3 V and VDD/2.
     - Blocks startup
     - Keepers on both common sources (note 1 of doc/failures.rst). The
       replica branch of the level shift has a switch and pulls of its
       own, so it starts from the bias lines alone.
     - startup bench: the follower woken from power-down at twelve
       common-mode points, with the enables driven through the level
       shifters in the sequencer's order. No point stuck at any corner.
   * - F8
     - String mismatch was not measured and reached the gain limit at
       3 sigma.
     - Risks gain_mismatch
     - String units of 1 by 118 um rppd (30 kOhm each, 243 kOhm in all
       at tt).
     - gain bench, 20 samples at tt: sigma 0.076 % and worst sample
       0.386 %, against 0.166 % and 0.657 % with 0.5 by 59 um units. The
       gain-2 margin moved from 81.2 to 81.0 degrees (loop bench, tt).
       The string is now 2 by 194 um units, 201 kOhm in all (G2).
   * - F9
     - CI time past 30 minutes.
     - Minor (CI)
     - Function levels of 6 us (8 us at gain 8, note 12 of
       doc/failures.rst), a time-out for each bench from its slowest
       corner, start-up points as parallel runs, and the three
       configurations run side by side by ``make signoff``.
     - Clean-clone run of ``.ci/run``: 45 minutes (2707 s) on 8 cores
       with the model, the sequencer's benches and flow and four faults,
       so the 30-minute aim is missed (28 to 40 minutes in the three runs
       before, README). The macro's configuration is bound by CPU time, of
       which the function bench takes about 105 CPU-minutes. The first clean-clone run stopped at time-outs with the
       configurations oversubscribing the cores (note 14 of
       doc/failures.rst). Superseded by G5.
   * - F10
     - ready 16 cycles after out_en is too short at gain 8.
     - Minor
     - READY_WAIT of 32 cycles in rtl/sikrail_ctrl.sv.
     - ``make review-wake-gain8`` (row C2). ctrl_tb finds OUT within
       0.1 % when ready rises at every gain (model at tt), and
       ``make model-settling`` finds every gain change settled before ready
       at five supply and process cases, with 0.4 us in hand at ss_hot for
       gain 1 to 8.
   * - G1
     - The model's agreement held by construction: the fit solved the
       non-dominant pole and zero so that the model crossed unity where
       the assembled op-amp's loop did, at the compared points.
     - Blocks model_ugf
     - Each parameter comes from its own block's run, fitted over
       frequency and never solved against the loop: gm and a folding-node
       pole from the input stage into AC-grounded summing nodes, the Miller
       capacitance, its doublet, zero and second pole from the summing and
       output stages driven at the summing nodes with the real load, the
       output devices' gain against OUT from the follower's DC sweep, and
       slew from the currents into the held summing nodes. The fit grid
       (0.1 V + 0.3 V x k, 0.2 V, VDD - 0.2 V, VDD - 0.1 V) lies off the
       compared points, and the gm peak is compared as well (notes 22 to 26
       of doc/failures.rst).
     - model bench in the clean-clone CI run, four points at each corner:
       4.04 % at tt and 4.33 % at ff_hot, the worst of the five corners
       (datasheet section 6.3). Once outside CI, the model bench on a copy
       with miller_caps_half_size at tt (before the noise resizing): the
       model's
       and the transistors' unity-gain frequencies were 6.21 and 6.28 MHz
       at 0.3 V, 5.83 and 5.77 MHz at VDD/2, 4.95 and 4.78 MHz at
       VDD - 0.3 V and 5.66 and 5.47 MHz at the gm peak. At VDD/2 the
       transistors' crossing moved 57.5 % and the model's 58.3 %.
   * - G2
     - Input noise measured only as a follower. At gains 2, 4 and 8 the
       string's resistance at the tap adds its own noise: 66.5 nV/rtHz at
       gain 2 and ss_hot.
     - Blocks noise
     - Noise bench at every gain over each gain's input range. P inputs of
       800 um2, sinks of 1920 um2 and top sources of 880 um2, a string of
       201 kOhm in 2 by 194 um units (the rppd string carries DC current
       and has flicker noise), a gain-2 TG of 4 + 10 um, lead capacitors of
       2.2 pF at the gain-2 tap and 0.4 pF at the gain-4 tap, and Miller
       zero resistors of 8.6 kOhm (notes 19 and 29 of doc/failures.rst).
     - noise bench in the clean-clone CI run: 53.7 nV/rtHz at ss_hot
       (gain 2, INP 1.15 V), 48.5 at ff_hot and 43.5 at tt, gain 2 the
       worst at every corner. At ss_hot gains 1, 4 and 8 give 48.4, 50.7
       and 46.8 nV/rtHz. ``make review-noise`` lists each device's share at
       each gain's worst point at ss_hot and ff_hot.
   * - G3
     - Only the main loop's stability was shown. The summing stage's source
       regulation is a local loop, and the input stage's tail control is a
       positive-feedback loop.
     - Blocks the specification's check
     - Loops bench: the source regulation (VT to VTG) and the bottom
       mirror's own loop (L2 to L2G, MB1 into PDN and MC3 back to L2),
       broken by Tian's method at pins of the summing stage that are joined
       above the op-amp. The mirror's loop has 5 pF on L2 (notes 20 and 21
       of doc/failures.rst), and the regulation amplifier's tail is 4 uA.
       The bias cell, the followers and the replica close no loop beyond a
       single device. The output stage's floating class-AB pair is one
       floating current source between OP and ON, set by a translinear
       loop of gate-source voltages, and has no loop gain of its own.
     - loops bench in the clean-clone CI run, worst of both loops at
       0.3 V, VDD/2, VDD - 0.3 V and the hand-over: 61.6 degrees at tt,
       62.8 at ss_cold, 61.9 at ss_hot, 61.1 at ff_cold and 59.2 at ff_hot,
       the bottom mirror the lower of the two loops. The tail control's DC
       loop gain is at most 0.0061, highest at VDD/2 or the hand-over.
   * - G4
     - The loop bench placed the gm peak and dip by a proxy of the tail
       currents, checked the follower only from 0.3 V, and took the gains
       at OUT = VDD/2 only.
     - Risks phase_margin, phase_margin_gain
     - A copy of the gm bench in the loop deck finds the peak and dip on
       the gm bench's 50 mV grid (every other point, then the neighbours of
       its peak and dip). The follower runs from 0.15 V every 0.3 V and at
       VDD - 0.15 V, gains 2 and 4 at three output levels each. Gain 2
       takes INP at the hand-over as far as OUT can follow it. Gain 4
       cannot reach the hand-over with REF at VSS, so it runs with OUT at
       0.3 V, VDD/2 and VDD - 0.3 V.
     - loop bench in the clean-clone CI run, all six cells extracted:
       follower 70.8 degrees at tt and 64.4 at ff_hot (worst), gains 73.1
       and 66.0 degrees. At tt the peak,
       dip and hand-over fall at 2.45, 1.60 and 1.90 V. No operating point
       needed the transient fallback.
   * - G5
     - CI took 165 CPU-minutes, past what a 2-core machine can run in
       CI's 120 minutes.
     - Risks every landing
     - The sequencer's clock split each edge into tens of steps at
       ngspice's default charge tolerance, so function, start-up and
       wakeup set chgtol (note 27 of doc/failures.rst). The gain and
       offset levels are points of one DC sweep. The loop bench's gm scan
       runs about half of its grid. ``make signoff`` keeps the cores from
       being oversubscribed with any number of drawn cells.
     - Clean-clone ``.ci/run`` with an empty HOME, all six cells drawn
       and seven configurations: 23 minutes 40 seconds (1420 s) and 138.8
       CPU-minutes on 8 cores (README section 4).
   * - G6
     - The summing stage's matched devices are interdigitated but not
       centred: the sinks' rows hold 6 + 4 and 4 + 6 fingers.
     - Risks cmrr (stretch), offset
     - The top sources take 10 fingers of 6.3/14 um (the same 63 um
       width), and both pairs run ABBAABBAAB in one row and its mirror in
       the other, with a dummy on its own diffusion at every row end. Each
       device holds five fingers in each row, and both centroids of a pair
       sit at the middle of its two rows, 0 finger pitches apart in either
       direction (note 31 of doc/failures.rst).
     - CMRR 68.4 dB and offset 1.27 mV (three sigma) with mismatch
       samples on the redrawn, extracted stage in the clean-clone CI run
       (section 6). The samples model no gradient, so the centring itself
       is shown by the drawing, not by these rows.
   * - G7
     - Wells tied to internal nodes carry their junction to the substrate,
       which neither the schematic nor the capacitance-only extraction
       holds.
     - Minor
     - Each junction estimated from the drawn well with the NWell junction
       of the kit's isolbox model at the least reverse bias: SP 224 fF
       (3075 um2), G1 45 fF, XP 20 fF, SN 18 fF, and for the output stage's
       two wells each at OP and RP1 (36.5 um2 and 24.2 um of edge each)
       18 fF and 17 fF. Magic's extraction carries no well capacitance, so
       all six sit in one subcircuit, spice/sikrail_wells.spice, placed on
       the stages' nets by name (row H4).
     - loops and cmrr benches in the clean-clone CI run with the
       capacitances in place (local loops 58.9 degrees at worst, CMRR
       68.4 dB against the 75 dB stretch, all six cells extracted).
   * - G8
     - ``make function`` on a fresh clone stopped at once: the target built
       no layout.
     - Blocks first use
     - Every make target that runs a bench depends on ``inputs`` (cells,
       sequencer, the drawn cells' GDS), note 28 of doc/failures.rst.
     - ``make function`` on a fresh clone of this revision: built the cells,
       the sequencer and both layouts, then 0.126 % at tt (exit 0, 186
       CPU-seconds in all).
   * - H1
     - The crossings were not rerun after the noise resizing, though the
       review table said that every block meets its rows there. At ff,
       3.0 V, 105 C the bottom mirror's loop gave 58.9 degrees at INP
       1.50 V, below the datasheet's worst.
     - Risks local_loops, gm_flatness
     - ``make review-crossings`` runs gm, loop, loops, noise and thd (and
       the level shifter's and string's checks) at the four crossings, and
       it was run on this revision after the resizing of note 37. The
       datasheet's worst column is the worst of corners and crossings.
     - Section 5, this revision: every row met at the four crossings; the
       follower's margin is lowest at ff, 3.0 V, 105 C (56.7 degrees),
       the bottom mirror's loop 60.3 degrees there, gm 10.11 % at worst.
   * - H2
     - The noise bench started INP at 0.15 V at every gain, so OUT from
       0.15 V to 0.3, 0.6 and 1.2 V at gains 2, 4 and 8 was never checked.
     - Minor
     - INP runs from 0.15 V/gain to (VDD - 0.15 V)/gain at each gain, and
       the measurement fails on any other range.
     - Noise bench in the clean-clone CI run: OUT covers 0.15 V to
       VDD - 0.15 V at every gain (gain 8 from INP 19 mV). Worst
       49.8 nV/rtHz at ss_hot, gain 2, INP 1.08 V.
   * - H3
     - The loops bench checked 0.3 V, VDD/2, VDD - 0.3 V and the hand-over
       only. At ff, 3.0 V, 105 C the regulation's margin fell from 67.1 to
       64.3 degrees between 0.3 and 0.15 V.
     - Risks local_loops
     - Both local loops are broken at 0.15 V/8 (gain 8), 0.15 V, 0.3 V,
       VDD/2, VDD - 0.3 V, VDD - 0.15 V, the hand-over and the gm peak and
       dip, found by the loop bench's own gm scan, with the tail control's
       DC loop gain at each.
     - Loops bench, all 18 breaks of both loops at the nine points in the clean-clone CI run. Worst 59.3 degrees at ff_hot (source regulation at 0.15 V), 65.4 to 67.7 degrees at the other corners, 60.3 at ff, 3.0 V, 105 C; the tail control's DC loop gain at most 0.009 (ss_hot).
   * - H4
     - The well junctions sat only in the op-amp's SPICE level, so the
       benches that build the op-amp from its blocks lacked the 224 fF at
       SP, and a comment claimed that every bench had them.
     - Minor
     - The six junctions are one subcircuit, spice/sikrail_wells.spice,
       placed by the op-amp level and by gm, model_blocks and the gm copies
       in loop and loops, each of which includes it.
     - On the revision before the redesign, at tt: gm moved by less than
       1e-8 of itself, the macro's own loops not at all, and the model's
       prediction at 0.3 V from 3.08 to 3.06 MHz, because its block runs
       now carry the loop's capacitance.
   * - H5
     - CI took 45 minutes and 220 CPU-minutes on a second machine, 1.8
       times the measured figure, and the faults reran whole benches at
       five corners.
     - Risks every landing
     - Each fault runs one corner of the bench whose row catches it: the
       input stage's fault runs gm at tt (gm 25 % off), the Miller
       capacitors' fault the loop bench at tt (46.0 degrees). The clean-
       clone time and each bench's share are in the README.
     - Clean-clone ``.ci/run`` timed with /usr/bin/time (README section 4):
       34 minutes 42 seconds and 177.2 CPU-minutes on this revision, over
       the 30 minutes and 150 CPU-minutes, because the redesigned cells
       extract to more devices. The macro's two faults took 474 s
       together, against 918 s for the Miller fault alone before. Listed
       as unmet.
   * - H6
     - The unity-gain frequency ran from 3.35 MHz at 0.45 V to 1.54 MHz at
       3.15 V at tt, and 1.07 MHz at ss_hot, while gm stayed within 3.7 %.
     - Stretch row unmet; settling tail
     - Mechanism measured first and three attempts recorded (note 37 of
       doc/failures.rst): output devices four times wider, both tails
       doubled, sinks reshaped, 8.6 kOhm in series with the mirror's
       capacitor, Miller capacitors cut to 44 um. The model's fold is
       taken from INN with a second doublet (note 38).
     - Loop bench in the clean-clone CI run, all six cells extracted: the
       lowest follower point crosses at 4.61 MHz at tt and 3.30 MHz at
       ss_hot (1.52 and 1.06 MHz before), with the spread printed at each
       corner (datasheet section 3). The model's fold doublets at each
       corner are in its parameter file. The 4 MHz row stays unmet at
       VDD - 0.15 V at ss_hot and ff_hot, where MOP leaves saturation.

The plan review also noted three points without rows of their own. The
sequencer allows three cycles for the enable's synchroniser, and ctrl_tb
checks that bias_en rises neither early nor late. The bias wait is 40
cycles, and the model bench measures the bias settling at 1.7 to 2.2 us
over the five corners. The model now takes its slew currents from the
largest currents into the held summing nodes with INP 0.5 V above and
below INN, which include the partly starved tails (G1), and the dead time
before OUT slews away from each rail after release from the macro's own
transient.

The review of the built macro noted two more points. The R7 record quoted
unity-gain frequencies of the first cut, so ``make review-tg-width`` was
run again (row R7). The loop and gm logs carried tens of thousands of
"V(i1,c) > vmax" warnings from Newton iterates on resistors. Nodesets on
the output gates and the Miller zeros' nodes in the loop deck remove them
from the loop cases (16,139 to 2,135 at ss_hot). The rest come from the
input stage's level-shift strings during the gm scan, where a nodeset
cannot follow the common mode without a reset at every point, and are left.

3 Natural overlap of the pairs
------------------------------

The natural overlap is the common-mode range in which both tails hold 95 %
of their current with the series devices fully on (M3N's gate at VDD,
M3P's at VSS). It was measured once, on the first cut's input and summing
stages, with a scratch copy of the gm deck. The tail ramps of the built
stage must hand over inside it.

.. list-table::
   :header-rows: 1

   * - Case
     - N at 95 % (V)
     - P at 95 % (V)
     - Overlap (V)
   * - tt, 3.3 V, 27 C
     - 1.09
     - 2.26
     - 1.17
   * - tt, 3.0 V, 27 C
     - 1.08
     - 1.94
     - 0.86
   * - tt, 3.6 V, 27 C
     - 1.10
     - 2.56
     - 1.47
   * - ss_cold
     - 1.13
     - 1.86
     - 0.73
   * - ss_hot
     - 1.16
     - 1.91
     - 0.74
   * - ff_cold
     - 1.08
     - 2.60
     - 1.52
   * - ff_hot
     - 1.02
     - 2.67
     - 1.65
   * - ss, 3.6 V, -40 C
     - 1.17
     - 2.48
     - 1.31
   * - ff, 3.0 V, 105 C
     - 1.02
     - 2.04
     - 1.02

The middle of the overlap sits within 0.05 V of VDD/2 in every case, which
is why each follower's shift carries the supply change and the two ramps
move together.

4 Transconductance over corners and crossings
---------------------------------------------

The table below is from ``make review-gm`` (runs/sikrail_runs.toml, input
and summing stages extracted) after the noise resizing, on the revision
before the other four cells were drawn and before the bandwidth redesign
of note 37 of doc/failures.rst. It was not repeated on this revision. On
this revision the gm row with all six cells extracted is 4.11 % at tt and
10.50 % at ss_cold (section 6), and the crossings of section 5 hold 10.11 % at
worst.
N50 and P50 are the common-mode voltages where each tail crosses half its
plateau.

.. list-table::
   :header-rows: 1

   * - Case
     - Deviation (%)
     - Mean (uS)
     - N50 (V)
     - P50 (V)
     - N50 - P50 (V)
   * - tt, 3.3 V, 27 C
     - 3.73
     - 206.3
     - 1.954
     - 1.812
     - 0.142
   * - tt, 3.0 V, 27 C
     - 3.04
     - 205.0
     - 1.764
     - 1.636
     - 0.127
   * - tt, 3.6 V, 27 C
     - 5.67
     - 206.2
     - 2.161
     - 1.974
     - 0.187
   * - ss_cold
     - 10.54
     - 261.7
     - 1.625
     - 1.673
     - -0.048
   * - ss_hot
     - 10.38
     - 154.1
     - 1.907
     - 1.595
     - 0.311
   * - ff_cold
     - 5.51
     - 266.0
     - 2.068
     - 1.983
     - 0.085
   * - ff_hot
     - 6.29
     - 171.4
     - 2.162
     - 1.983
     - 0.179
   * - ss, 3.6 V, -40 C
     - 8.82
     - 263.2
     - 2.008
     - 2.025
     - -0.017
   * - ff, 3.0 V, 105 C
     - 8.92
     - 163.9
     - 1.849
     - 1.612
     - 0.236

At ss_hot N50 lies at the upper edge of the natural overlap, so the P pair
is already losing its own headroom while the N tail is half on. ss_cold
and ss_hot set the worst figures, 10.54 and 10.38 %, and the larger P
pair of the noise resizing moved ss_cold from 10.05 %.

5 Crossings
-----------

The rows that move with device sizes were run at the four crossings that
the ranges allow with ``make review-crossings`` (gm, loop, loops, noise,
thd, lshift_check and fbstring_check, runs/sikrail_runs.toml, all six
cells extracted) on this revision, after the redesign of note 37 of
doc/failures.rst. Two crossings combine the supply end with the other
temperature, and two combine the transistor corner with the opposite
passive corner (ss_bcs_hot and ff_wcs_cold, corners of that
configuration). The table gives the gm deviation, the follower's and the
gains' phase margins and the lowest unity-gain frequency (loop), the
worst local loop (loops), the noise at the worst gain and INP, THD, the
slowest level-shifter edge and the gain-8 error with the gain-1 TG's
resistance (fbstring_check).

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm (%)
     - PM follower / gain (deg)
     - Local loops (deg)
     - UGF (MHz)
     - Noise (nV/rtHz)
     - THD (dBc)
     - Shifter edge (ns)
     - Gain 8 (%), TG (Ohm)
   * - ss, 3.6 V, -40 C
     - 8.98
     - 77.2 / 74.1
     - 67.8
     - 5.38
     - 37.4
     - -77.8
     - 10.05
     - -0.092, 728
   * - ff, 3.0 V, 105 C
     - 10.11
     - 56.7 / 61.0
     - 60.3
     - 3.58
     - 45.3
     - -81.3
     - 5.54
     - -0.171, 789
   * - ss_bcs_hot (3.0 V, 105 C)
     - 8.26
     - 59.3 / 63.9
     - 61.9
     - 3.56
     - 47.4
     - -81.7
     - 10.95
     - -0.196, 1177
   * - ff_wcs_cold (3.6 V, -40 C)
     - 5.35
     - 74.4 / 73.5
     - 67.4
     - 5.86
     - 36.8
     - -83.5
     - 3.66
     - -0.081, 473

Every block works and meets its rows at the four crossings, and the level
shifters end in the off state after every VDDD loss there. The follower's
phase margin at ff, 3.0 V and 105 C (56.7 degrees, at 0.45 V) is the
lowest of corners and crossings, 2.0 degrees below ff_hot's, and holds
1.7 degrees above the limit. The unity-gain
frequency's stretch row is missed at the two hot crossings, as at ss_hot
and ff_hot, and met at the two cold ones. The transconductance row holds
10.11 % at worst there, inside its worst corner.

6 Schematic against extraction
------------------------------

Every analog row of signoff/sikrail.toml was run on the schematics alone
(``signoff sim signoff/sikrail.toml BENCHES --schematic``, the benches of
``make review-schematic``) and on all six cells extracted from their
layouts (capacitance only) in the clean-clone CI run. The schematic run
was made on the redesigned circuit before its last trim of the input stage
(N tail 36 uA against 34 uA, MF1 6 um against 5 um fingers), with the
noise bench's earlier 50 mV grid, and its model row comes from a separate
schematic run of the model bench with the model's present structure.
Each figure is the worst of the row's corners or samples.

The table gives each row's worst figure and where it lies.

==================================  =================================  =================================
Row                                 Schematic                          Extracted
==================================  =================================  =================================
function_tt, gain error at tt (%)   0.125 (tt)                         0.125 (tt)
function, gain error (%)            0.165 (ss_hot)                     0.166 (ss_hot)
gain_mismatch, 20 samples (%)       0.277 (sample 14)                  0.219 (sample 5)
startup, stuck points               not complete, one run stopped      0
gm_flatness (%)                     10.92 (ss_hot)                     10.50 (ss_cold)
phase_margin, follower (deg)        62.4 (ff_hot)                      58.7 (ff_hot)
phase_margin_gain (deg)             60.0 (ff_hot)                      61.1 (ff_hot)
local_loops (deg)                   60.9 (ff_hot)                      59.3 (ff_hot)
thd (dBc)                           -77.5 (ss_cold)                    -76.6 (ss_cold)
noise at 1 kHz (nV/rtHz)            49.75 (ss_hot)                     49.82 (ss_hot)
wakeup (us)                         8.45 (ff_hot)                      8.73 (ff_hot)
powerdown_current (nA)              12.46 (ff_hot)                     11.41 (ff_hot)
quiescent_current (uA)              196.0 (tt)                         198.4 (tt)
cmrr, stretch (dB)                  72.0 (sample 7)                    70.4 (sample 6)
ugf, stretch (MHz)                  3.53 (ss_hot)                      3.30 (ss_hot)
offset, 3 sigma of 30 samples (mV)  -1.38 to 1.49                      -1.10 to 1.27
model_ugf (%)                       9.9 (ss_hot)                       7.96 (ff_hot)
==================================  =================================  =================================

Extraction costs the follower 3.7 degrees of phase margin at ff_hot
(62.4 to 58.7 degrees) and the lowest unity-gain frequency 7 % at ss_hot
(3.53 to 3.30 MHz), most of it in the summing stage's wiring: extracted
alone, in its own configuration, that stage gives 57.9 degrees at ff_hot.
Before the folding nodes' buses and trunks were split by quiet nets, the
same extraction cost 9.7 degrees (note 40 of doc/failures.rst). The
transconductance row is 10.50 % at ss_cold extracted against 10.92 % at
ss_hot on the schematic, after the input stage's last trim, which was
sized with the summing stage and bias cell extracted because their
extraction alone moved the P plateau by 1.7 % at ss_hot. THD and the noise
move by less than 1 dB and 0.1 nV/rtHz. The start-up run that stopped on
its time step on the schematic passed once the step was limited to 10 ns
(note 39). Mismatch sampling draws each device at random and models no
gradient, so neither the CMRR nor the offset row can show what the
common-centroid stages gain.
