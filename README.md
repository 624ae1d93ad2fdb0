# Sikrail

Sikrail is a rail-to-rail input and output operational amplifier macro on
IHP SG13G2, built from the kit's sg13_hv devices for a 3.0 to 3.6 V supply
and -40 to 105 C. It is the programmable-gain buffer (gains 1, 2, 4 and 8)
ahead of a microcontroller's ADC, and a SystemVerilog sequencer wakes it
around each conversion burst. Its input stage holds the input
transconductance flat from 0 V to VDD by saturation-point control: each
pair's tail runs through an extra series device whose gate follows the other
pair's common source, so one tail saturates where the other pair runs out of
headroom. Each follower's level shift carries a current that tracks VDD less
a replica of both series devices, so the hand-over stays in place over
supply, process and temperature.

```
                 IREF (2 uA in)                        VDD 3.0-3.6 V
                    |
 BIAS_EN --[LS]-->+-v------------+  bias lines, power-down pulls
                  | sikrail_bias |-----------+-------------+-------------+
                  +--------------+           |             |             |
 INP -------------+--------------+    +------v-------+   +-v------------+ |
                  | sikrail_input|===>| sikrail_     |==>| sikrail_     |-+--> OUT
 INN (fbn) -------+ N/P pairs,   |    | summing      |   | output       |
                  | sat. control |    | folded casc. |   | class-AB,    |
                  +--------------+    +--------------+   | Miller, clamp|
                        ^                                +------^-------+
                        | fbn                                   | OUT_EN
 TAP[3:0] --[LS x4]-->+-+---------------+                       |
                      | sikrail_fbstring| <------ OUT           [LS]
                      | 8 rppd units,   |                       |
                      | TG taps to fbn  | ------> REF           |
                      +-----------------+                       |
 sikrail_ctrl (1.2 V, 8 MHz): EN, GAIN[1:0] -> BIAS_EN, OUT_EN, TAP[3:0], READY
 [LS] = sikrail_lshift, 1.2 V to VDD level shifter with both output phases
```

## 1 Results

The table below gives each row of the specification at the typical corner
(tt, 3.3 V, 27 C) and its worst value over the five corners of
`signoff/sikrail.limits.toml`, and for the rows that `make
review-crossings` runs also over the four crossings of
doc/design_review.rst section 5. Every corner figure comes from the
clean-clone run of `.ci/run` for this revision (`signoff run
signoff/sikrail.toml`, section 4), with all six leaf cells extracted from
their layouts (capacitance only). Every binding row is met, and
`signoff/pending` is empty. The two stretch rows are printed by signoff as
notes and gate nothing, and both are unmet.

| Row | Limit | tt | Worst of corners and crossings | Status |
|---|---|---|---|---|
| Gain error, gains 1 to 8, woken by the sequencer | at most 1 % | 0.13 % | 0.17 % (ss_hot) | met |
| Gain error from DC levels, 20 mismatch samples at tt | at most 1 % | 0.22 % (worst sample) | | met |
| Start-up at twelve common-mode points | 0 stuck points | 0 | 0 | met |
| Input transconductance deviation, 0 V to VDD | at most 12 % | 4.11 % | 10.50 % (ss_cold) | met |
| Phase margin, follower, 0.15 V to VDD - 0.15 V and the gm peak and dip | at least 55 deg | 69.8 deg | 56.7 deg (ff, 3.0 V, 105 C) | met |
| Phase margin, gains 2 and 4 at three output levels, gain 8 | at least 55 deg | 68.5 deg | 61.0 deg (ff, 3.0 V, 105 C) | met |
| Phase margin of each local loop (source regulation, bottom mirror) | at least 55 deg | 66.5 deg | 59.3 deg (ff_hot) | met |
| THD, 10 kHz, 0.15 V to VDD - 0.15 V | at most -60 dBc | -80.1 dBc | -76.6 dBc (ss_cold) | met |
| Input noise at 1 kHz, worst gain and common mode | at most 60 nV/rtHz | 41.6 nV/rtHz (gain 2, INP 1.18 V) | 49.8 nV/rtHz (ss_hot, gain 2, INP 1.08 V) | met |
| Wake-up to 0.1 % | at most 10 us | 8.36 us | 8.73 us (ff_hot) | met |
| Power-down current (ff_hot only) | at most 200 nA | | 11.4 nA (ff_hot) | met |
| Quiescent current (tt only) | at most 250 uA | 198.4 uA | | met |
| CMRR (stretch) | at least 75 dB | 70.4 dB (worst of 20 samples) | | unmet |
| Unity-gain frequency (stretch) | at least 4 MHz | 4.61 MHz | 3.30 MHz (ss_hot) | unmet |
| Untrimmed offset, 30 samples (reported) | none | -1.10 to 1.27 mV (3 sigma) | | reported |
| Model against transistors, unity-gain frequency at four points | at most 10 % | 2.64 % | 7.96 % (ff_hot) | met |
| Sequencer testbench around the model (ctrl_tb) | 0 failures | 0 | | met |
| Sequencer reset test in Icarus (ctrl_reset) | 0 unknown outputs | 0 | | met |
| Sequencer through the stock flow, slow and fast corners, 5 % derate | 0 violations, slack at least 0 | 0 violations, setup 98.25 ns, hold 0.131 ns | | met |

The transconductance figures are without mismatch, and some mismatch
samples at tt, 3.6 V and 105 C exceed the specification's 12 %.

The noise row is the worst of gains 1, 2, 4 and 8 over each gain's input
range (INP from 0.15 V/gain to (VDD - 0.15 V)/gain) with REF at VSS. Gain 2
is the worst at every corner, because the string's resistance at its tap
adds the most noise. The datasheet gives each gain. The unity-gain
frequency is the lowest of every follower point from 0.15 V to
VDD - 0.15 V, and its 4 MHz is missed 0.15 V below VDD at ss_hot and
ff_hot, where the output device leaves saturation (doc/failures.rst, note
37). The model's prediction is compared at 0.3 V, VDD/2, VDD - 0.3 V and
the gm peak, none of them a level of its fit. signoff prints the function
and wakeup rows as met on the schematic. Their decks run the sequencer as
RTL through d_cosim and take the same six extracted cells as every other
bench.

Each drawn cell passes its own configuration in the same clean-clone run,
with that cell alone extracted and the row of its locked limits:

| Configuration | Row | Worst on the extracted cell |
|---|---|---|
| `signoff/sikrail_input.toml` | transconductance deviation, five corners | 10.56 % (ss_cold) |
| `signoff/sikrail_summing.toml` | follower's phase margin, five corners | 57.9 deg (ff_hot) |
| `signoff/sikrail_output.toml` | THD, five corners | -77.42 dBc (ss_cold) |
| `signoff/sikrail_fbstring.toml` | gain error, 20 mismatch samples at tt | 0.317 % |
| `signoff/sikrail_bias.toml` | quiescent current at tt | 194.8 uA |
| `signoff/sikrail_lshift.toml` | power-down current at ff_hot, VDDD absent | 8.97 nA |

Each also passes DRC, LVS and signoff's LEF check. The planted faults of
the input and summing stages are caught, and so are the two of the macro's
configuration (both Miller capacitors at half size in the schematic and
the drawing, caught by the follower's phase margin at tt, 46.1 deg,
and ready left high through a gain change, caught by ctrl_tb). All seven
configurations end in SIGNOFF PASS.

## 2 Use

Two commands do all the set-up on a fresh machine of the chip kind, from
the repository's root. The first builds the leaf cells, the sequencer and
the drawn cells' GDS files, and runs the whole macro, woken by the
sequencer, at the typical corner:

    make function

The second is the test command that CI runs. It installs what it needs,
builds everything from source, runs `signoff run` on each configuration in
`signoff/`, and then the project's own tests:

    bash .ci/run

All six leaf cells are drawn. `make layout` writes their GDS files to
build/gds and their LEF abstracts to build/lef, `signoff run
signoff/sikrail_CELL.toml` checks one cell (DRC, LVS, the LEF and its row
on the extracted netlist), and `make rule-check` measures LU.b and the
wide-metal spacing rules on all six.
Runs outside CI are make targets whose results are kept in
doc/design_review.rst (`make review-gm`, `make review-crossings`,
`make review-noise`, `make review-schematic` and the others), and the
settling and PSRR figures for the ADC behind the buffer in the datasheet
(`make review-settling`, `make review-psrr`). The op-amp's real-number model,
rtl/sikrail_model.sv, takes its parameters from block runs at a corner
(`signoff sim signoff/sikrail.toml model --corner tt`), and its records are
make targets kept in the datasheet: `make model-sfdr`, `make
model-settling` and `make model-wake`. `make ctrl-tb`, `make ctrl-reset`
and `make ctrl-flow` run the sequencer's benches and flow by hand. `make
plots` redraws the datasheet curves from the last sign-off run and, like
the records' plots, needs matplotlib from PyPI.

The project needs these tools, all present on the chip machine: `signoff`
(the sign-off command), ngspice 45 with the kit's OSDI models, xschem, Magic, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` ends with one
verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

## 3 Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics: bias, input, summing, output, feedback string, level shifter |
| spice/ | Hand-written SPICE levels: the op-amp core, the macro, the sequencer's co-simulation wrapper, and the wells' junction capacitors that the extraction leaves out |
| rtl/ | The sequencer, sikrail_ctrl.sv, and the op-amp's real-number model, sikrail_model.sv |
| flow/ | The sequencer's settings and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, one for each row of the specification, the model's block runs, block checks, and the SystemVerilog benches of the sequencer and the model |
| layout/ | The Magic drawing script of the six leaf cells (draw_layout.tcl), the EXTBlock and nSD layers over its poly resistors (resistor_layers.py), the LU.b and wide-metal rule check (rule_check.py), the layout pictures (plot_layout.py) and their shared GDS reader |
| model/ | The model's parameters from block runs and its comparison with the transistors (sikrail_model.py), and its records (model_records.py) |
| scripts/ | Bench measurements (sikrail_measure.py), the sequencer's benches and flow (ctrl_bench.sh, ctrl_flow.py) and the datasheet plots |
| signoff/ | Sign-off configuration, the locked limits, the pending list |
| runs/ | Configuration of the recorded runs outside sign-off (make review-*, make lshift-check) |
| doc/ | Datasheet, design review, design failures |
| tests/ | Tests of the measurement code, the model, the resistor layers and the rule check; tests/cases holds their inputs, tests/faults the planted faults |

## 4 CI time

The whole of `.ci/run` is meant to stay within 150 CPU-minutes, so that
it ends well inside CI's 120 minutes on a machine 1.8 times slower, and
within 30 minutes on 8 cores. `make signoff` runs the macro's
configuration beside the six drawn cells' ones, which take turns in two
lanes of one job each (`DRAWN_LANES`, one lane below six cores). The
macro's configuration takes the rest of the machine's cores
(`SIGNOFF_CORES`, from nproc), ctrl_flow runs OpenROAD on one thread, and
the project's tests run beside sign-off (`make -j 2 check`). Each planted
fault runs one corner of the bench whose row catches it: the input
stage's fault the gm bench at tt, the Miller capacitors' fault the loop
bench at tt. `.ci/run` ends by printing its own CPU time, children
included.

This revision does not meet that budget. The redesigned cells extract to
more devices (the doubled tails, the output devices in 16 fingers each),
and every bench on the extracted netlists runs about a third longer than
before. A clean-clone run of `.ci/run` with an empty HOME, timed with
`/usr/bin/time` on 8 cores, took 33 minutes 15 seconds and 177.0 CPU-
minutes (10,420 s user, 198 s system) on the revision before the noise
bench's coarser grid and the tests' parallel run, and passed. The clean-
clone run of this revision's circuits, benches and scripts (the documents
were completed after it) took 34 minutes 42 seconds and 177.2 CPU-minutes
(10,442 s user, 192 s system), and passed with all seven configurations
ending in SIGNOFF PASS and 305 tests passed; for its first ten minutes it
shared the machine with the crossings run of doc/design_review.rst section
5, so its wall time is an upper bound. The operating point of every AC case
is found by ngspice's gmin stepping (the direct Newton iteration does not
converge even with 1,000 iterations), and it takes most of the time of the
loop, loops, gm, noise and model benches.

The table below gives the time of each bench in that run, summed over its
corners, points and samples. Each figure is the wall time of the bench's
single-threaded ngspice runs, from the times of each run folder's files,
with all eight cores busy, so the figures add up to more than the measured
CPU time. A bench's share of the whole is what they are good for.

| Configuration | Bench | Runs | Seconds |
|---|---|---|---|
| sikrail | function | 5 | 2511 |
| sikrail_input | gm | 5 | 1566 |
| sikrail | loop | 5 | 1384 |
| sikrail_summing | loop | 5 | 1250 |
| sikrail | model | 5 | 1191 |
| sikrail_fbstring | gain | 20 | 951 |
| sikrail | gm | 5 | 654 |
| sikrail | startup | 60 | 628 |
| sikrail | gain | 20 | 626 |
| sikrail | wakeup | 5 | 600 |
| sikrail | loops | 5 | 559 |
| sikrail | noise | 5 | 555 |
| sikrail_output | thd | 5 | 258 |
| sikrail | thd | 5 | 231 |
| sikrail | ctrl_tb | 1 | 211 |
| sikrail | offset | 30 | 97 |
| sikrail | ctrl_flow | 1 | 65 |
| sikrail | cmrr | 20 | 53 |
| sikrail_bias | quiescent | 1 | 24 |
| sikrail | quiescent | 1 | 15 |
| sikrail | powerdown | 1 | 12 |
| sikrail_lshift | powerdown | 1 | 8 |
| sikrail, faults miller_caps_half_size and ready_kept_through_gain_change | loop at tt, ctrl_tb | 2 | 474 |
| sikrail_input, fault follower_copy_on_bias_line | gm at tt | 1 | 211 |
