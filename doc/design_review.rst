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
Rows F5 and F6 come from the review of the first cut.

Results are from the schematic at the typical corner (tt, 3.3 V, 27 C)
unless a corner is named. Runs named ``signoff sim`` use
``signoff/sikrail.toml``; runs named ``make review-*`` use
``runs/sikrail_runs.toml`` and are not part of CI.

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
     - Not closed. The first cut aligns the ramps at 3.3 V with plain
       followers. The replica-referenced followers are not built.
     - ``make review-gm``: gm deviation 28.8 % at 3.0 V, 5.1 % at 3.3 V,
       19.8 % at 3.6 V; 34.3 % at ss_cold and 45.1 % at ff_hot. I_P falls
       to 5 % at 2.02, 2.39 and 2.75 V for 3.0, 3.3 and 3.6 V, while I_N
       reaches 95 % at 2.47 V at all three. Listed in signoff/pending.
   * - R2
     - Weak-inversion gm is proportional to current, so square-law ramps
       dip by 44 % mid-window or hump by 55 %.
     - Blocks gm_flatness
     - Series devices M3N and M3P sized in the gm sweep so that the two
       tail ramps are complementary across a window of about 1.5 V.
     - gm bench: 5.1 % at tt. The weighted sum I_N/1.16 + I_P/1.43 from
       the ramps run deviates 12.0 %, so the slope factors of the built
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
       85 nV/rtHz.
   * - R6
     - A lead capacitor below the gain-2 tap costs 20 to 35 degrees.
     - Risks phase_margin_gain
     - cap_cmim of 1.5 pF from OUT to the gain-2 tap only.
     - loop bench: 81.2, 78.8 and 93.0 degrees at gains 2, 4 and 8 at tt,
       73.0 degrees worst (ff_cold). ``make review-lead-cap`` at ff_cold,
       gain-2 margin for 0, 0.5, 1.0, 1.5, 2.0, 2.5 and 3.0 pF: 34.3,
       59.4, 73.0, 77.8, 78.7, 78.3 and 77.5 degrees. The built 1.5 pF
       sits on the flat top, and the margin falls below 55 degrees only
       under about 0.5 pF.
   * - R7
     - The gain-1 TG inside the follower loop adds 18 degrees of lag at
       ss_cold if it is minimum size.
     - Risks phase_margin
     - Gain-1 TG of 5 um NMOS and 12 um PMOS, at most 988 Ohm at ss_cold
       and 1177 Ohm at ss_hot over FBN from 0 V to VDD.
     - fbstring_check (``make fbstring-check``); loop bench: 66.5 degrees
       worst as a follower at tt, 59.1 degrees at ff_hot. ``make
       review-tg-width`` at VDD/2 with the gain-1 TG at 0.5, 1 and 2 times
       its width: 79.4, 80.2 and 80.5 degrees at ss_cold, 78.1, 78.8 and
       79.2 degrees at ss_hot. The TG costs under 1 degree, because the
       unity-gain frequency at VDD/2 is only 2.5 and 1.3 MHz there.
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
     - lshift_check at tt, ss_cold and ff_hot (``make lshift-check``): VDD
       ramps of 1 and 100 us with VDDD at 0 and VDDD lost while running
       all end in the off state, at most 0.37 nA per shifter with VDDD
       absent. The detector holds its state on a capacitor, so a bench
       must start from 0 V supplies to test VDDD loss.
   * - R10
     - VDD alone misses the VDDD leakage.
     - Risks powerdown_current
     - The row is the sum of both pins.
     - powerdown bench prints both: 1.58 nA at VDD and 0.06 nA at VDDD.
   * - R11
     - The 4 MHz stretch is out of reach at ss_hot.
     - Minor (stretch)
     - Cc is not trimmed against the phase margin.
     - loop bench: 2.73 MHz at tt (at the gm peak, 2.39 V), so the
       stretch row is unmet already at the typical corner, and 1.33 MHz
       at ss_hot, where the gm hole of R1 lowers it further.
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
       tap. The self-checking ctrl_tb is not built yet and is listed in
       signoff/pending.
   * - F5
     - The loop bench checked the follower at three common-mode points
       and missed the transition, where gm peaks.
     - Risks phase_margin
     - The loop bench runs the follower every 0.3 V from 0.3 V to
       VDD - 0.3 V and at the gm peak and dip. A second op-amp in the
       deck, with ammeters on the pair drains, finds them from
       I_N/1.16 + I_P/1.43 in a DC sweep. It places the ss_cold hole at
       1.48 V, where the gm bench has its minimum at 1.5 to 1.6 V.
     - loop bench, worst follower margin and unity-gain frequency: 66.5
       degrees and 2.73 MHz at tt, 69.4 degrees and 2.52 MHz at ss_cold,
       66.6 degrees and 1.33 MHz at ss_hot, 60.8 degrees and 3.96 MHz at
       ff_cold (peak at 1.92 V), 59.1 degrees and 2.57 MHz at ff_hot.
       Each point's figures are printed as pm_deg_TAG and ugf_mhz_TAG.
   * - F6
     - The loop bench's operating point at ss_cold came from ngspice's
       transient fallback.
     - Risks phase_margin
     - A nodeset of INN, OUT and the op-amp output at their expected
       values. The gm copy has supplies of its own and is off during the
       loop cases (note 9 of doc/failures.rst).
     - loop bench at tt, ss_cold, ss_hot, ff_cold and ff_hot: every
       operating point found by gmin stepping, no transient
       fallback.
