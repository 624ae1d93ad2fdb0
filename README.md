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
`signoff/sikrail.limits.toml`. Every figure comes from the clean-clone run
of `.ci/run` for this revision (`signoff run signoff/sikrail.toml`, section
4), with all six leaf cells extracted from their layouts (capacitance
only). Every binding row is met, and `signoff/pending` is empty. The two
stretch rows are printed by signoff as notes and gate nothing, and both
are unmet.

| Row | Limit | tt | Worst of the five corners | Status |
|---|---|---|---|---|
| Gain error, gains 1 to 8, woken by the sequencer | at most 1 % | 0.13 % | 0.18 % (ss_hot) | met |
| Gain error from DC levels, 20 mismatch samples at tt | at most 1 % | 0.25 % (worst sample) | | met |
| Start-up at twelve common-mode points | 0 stuck points | 0 | 0 | met |
| Input transconductance deviation, 0 V to VDD | at most 12 % | 4.11 % | 10.97 % (ss_cold) | met |
| Phase margin, follower, 0.15 V to VDD - 0.15 V and the gm peak and dip | at least 55 deg | 70.8 deg | 64.4 deg (ff_hot) | met |
| Phase margin, gains 2 and 4 at three output levels, gain 8 | at least 55 deg | 73.1 deg | 66.0 deg (ff_hot) | met |
| Phase margin of each local loop (source regulation, bottom mirror) | at least 55 deg | 61.3 deg | 58.9 deg (ff_hot) | met |
| THD, 10 kHz, 0.15 V to VDD - 0.15 V | at most -60 dBc | -74.7 dBc | -71.8 dBc (ss_cold) | met |
| Input noise at 1 kHz, worst gain and common mode | at most 60 nV/rtHz | 43.6 nV/rtHz (gain 2, INP 1.15 V) | 53.7 nV/rtHz (ss_hot, gain 2, INP 1.15 V) | met |
| Wake-up to 0.1 % | at most 10 us | 8.51 us | 8.86 us (ss_hot) | met |
| Power-down current (ff_hot only) | at most 200 nA | | 8.29 nA (ff_hot) | met |
| Quiescent current (tt only) | at most 250 uA | 182.2 uA | | met |
| CMRR (stretch) | at least 75 dB | 68.4 dB (worst of 20 samples) | | unmet |
| Unity-gain frequency (stretch) | at least 4 MHz | 1.52 MHz | 1.06 MHz (ss_hot) | unmet |
| Untrimmed offset, 30 samples (reported) | none | -1.27 to 1.32 mV (3 sigma) | | reported |
| Model against transistors, unity-gain frequency at four points | at most 10 % | 4.49 % | 4.70 % (ff_cold) | met |
| Sequencer testbench around the model (ctrl_tb) | 0 failures | 0 | | met |
| Sequencer reset test in Icarus (ctrl_reset) | 0 unknown outputs | 0 | | met |
| Sequencer through the stock flow, slow and fast corners, 5 % derate | 0 violations, slack at least 0 | 0 violations, setup 98.25 ns, hold 0.131 ns | | met |

The noise row is the worst of gains 1, 2, 4 and 8 over each gain's input
range (INP from 0.15 V/gain to (VDD - 0.15 V)/gain) with REF at VSS. Gain 2
is the worst at every corner, because the string's resistance at its tap
adds the most noise. The datasheet gives
each gain. The unity-gain frequency is the lowest of every follower point,
now from 0.15 V, where the output stage is near its rail. The model's
prediction is compared at 0.3 V, VDD/2, VDD - 0.3 V and the gm peak, none
of them a level of its fit.

Each drawn cell passes its own configuration in the same clean-clone run,
with that cell alone extracted and the row of its locked limits:

| Configuration | Row | Worst on the extracted cell |
|---|---|---|
| `signoff/sikrail_input.toml` | transconductance deviation, five corners | 10.54 % (ss_cold) |
| `signoff/sikrail_summing.toml` | follower's phase margin, five corners | 63.9 deg (ff_hot) |
| `signoff/sikrail_output.toml` | THD, five corners | -72.09 dBc (ss_hot) |
| `signoff/sikrail_fbstring.toml` | gain error, 20 mismatch samples at tt | 0.250 % |
| `signoff/sikrail_bias.toml` | quiescent current at tt | 180.4 uA |
| `signoff/sikrail_lshift.toml` | power-down current at ff_hot, VDDD absent | 5.83 nA |

Each also passes DRC, LVS and signoff's LEF check. The planted faults of
the input and summing stages are caught, and so are the two of the macro's
configuration (both Miller capacitors at half size in the schematic and
the drawing, caught by the follower's phase margin at ff_hot, 49.9 deg,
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
`make review-noise`, `make review-schematic` and the others). The op-amp's real-number model,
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
| spice/ | Hand-written SPICE levels: the op-amp core, the macro, the sequencer's co-simulation wrapper |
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

The whole of `.ci/run` is held to 150 CPU-minutes, so that it ends well
inside CI's 120 minutes on a 2-core machine, and to 30 minutes on 8 cores.
`make signoff` runs the macro's configuration beside the six drawn cells'
ones, which take turns in two lanes of one job each (`DRAWN_LANES`, one
lane below six cores). The macro's configuration takes the rest of the
machine's cores (`SIGNOFF_CORES`, from nproc), and ctrl_flow runs OpenROAD
on one thread, so the seven configurations never oversubscribe the
cores. `.ci/run` ends by printing its own CPU time,
children included.

The clean-clone run of `.ci/run` for this revision, timed with
`/usr/bin/time` on 8 cores with an empty HOME, took 23 minutes 40 seconds
(1420 s) and 138.8 CPU-minutes (8144 s user, 184 s system), with all seven
configurations ending in SIGNOFF PASS and 252 tests passed. A run of the
revision before a last tidying of the drawing script and the macro's
configuration, which changed no figure, took 22 minutes 38 seconds and
132.9 CPU-minutes, and the per-bench table below is from it. The revision
before that, whose macro configuration left one core to a second OpenROAD
thread, took 28 minutes 22 seconds and 30 minutes 36 seconds in two
clean-clone runs (131.9 and 145.2 CPU-minutes) with the same figures. The
drawn lanes had ended 13 minutes before the macro's configuration, whose
planted Miller-capacitor fault reran the loop bench two corners at a time.
ctrl_flow now runs OpenROAD on one thread with the same routing and slack,
and the macro's configuration takes six jobs. The CPU time varied by 10 %
between runs of the same revision.

The table below gives the time of each bench in that run, summed over its
corners, points and samples. Each figure is the wall time of the bench's
single-threaded ngspice runs, from the times of each run folder's files,
with all eight cores busy, so the figures add up to more than the measured
CPU time. A bench's share of the whole is what they are good for.

| Configuration | Bench | Runs | Seconds |
|---|---|---|---|
| sikrail | function | 5 corners | 943 |
| sikrail | loop | 5 corners | 897 |
| sikrail | model | 5 corners | 711 |
| sikrail | noise (four gains) | 5 corners | 558 |
| sikrail | wakeup | 5 corners | 435 |
| sikrail | gm | 5 corners | 451 |
| sikrail | startup | 60 points | 267 |
| sikrail | gain | 20 samples | 222 |
| sikrail | loops | 5 corners | 177 |
| sikrail | thd | 5 corners | 187 |
| sikrail | ctrl_tb | 1 | 142 |
| sikrail | offset | 30 samples | 72 |
| sikrail | ctrl_flow | 1 | 64 |
| sikrail | cmrr | 20 samples | 39 |
| sikrail | powerdown, quiescent | 1 each | 17 |
| sikrail, fault miller_caps_half_size | loop | 5 corners | 918 |
| sikrail, fault ready_kept_through_gain_change | ctrl_tb | 1 | 144 |
| sikrail_input | gm | 5 corners | 773 |
| sikrail_input, fault follower_copy_on_bias_line | gm | 5 corners | 670 |
| sikrail_summing | loop | 5 corners | 1062 |
| sikrail_output | thd | 5 corners | 209 |
| sikrail_fbstring | gain | 20 samples | 248 |
| sikrail_bias | quiescent | 1 | 10 |
| sikrail_lshift | powerdown | 1 | 14 |

DRC, LVS, extraction and the LEF check take under a minute for each cell
on an idle machine, and pytest with the rule check about 1.5 minutes. The
whole rose from 124.9 CPU-minutes, with two cells drawn, to 132.9 to 138.8
with all six drawn and extracted.

