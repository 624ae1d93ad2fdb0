# Sikrail

Sikrail is a rail-to-rail input and output operational amplifier macro on
IHP SG13G2, built from the kit's sg13_hv devices for a 3.0 to 3.6 V supply
and -40 to 105 C. It is the programmable-gain buffer (gains 1, 2, 4 and 8)
ahead of a microcontroller's ADC, and a SystemVerilog sequencer wakes it
around each conversion burst. Its input stage holds the input
transconductance flat from 0 V to VDD by saturation-point control: each
pair's tail runs through an extra series device whose gate follows the other
pair's common source, so one tail saturates where the other pair runs out of
headroom.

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
`signoff/sikrail.limits.toml`. Every figure comes from the schematic with
estimated wire loads, in a `signoff run signoff/sikrail.toml` run made
before the summing stage was drawn. That configuration now takes the
extracted summing stage and has not been rerun since. The drawn stage's
own run gives the follower's phase margin on the extracted layout
(doc/datasheet.rst, section 6). The binding rows that are not
met, and the parts not yet built, are listed in `signoff/pending` with their
best figures and reasons. The two stretch rows are printed by signoff as
notes and gate nothing. The transconductance misses, and with them the
noise and THD misses at the hot corners, come from tail release points that
are aligned at 3.3 V and tt only (doc/design_review.rst, R1).

| Row | Limit | tt | Worst of the five corners | Status |
|---|---|---|---|---|
| Gain error, gains 1 to 8, woken by the sequencer | at most 1 % | 0.14 % | 0.62 % (ff_hot) | met |
| Input transconductance deviation, 0 V to VDD | at most 12 % | 5.06 % | 45.1 % (ff_hot) | met at tt only |
| Phase margin, follower | at least 55 deg | 68.2 deg | 59.3 deg (ff_hot) | met |
| Phase margin, gains 2, 4, 8 | at least 55 deg | 78.8 deg | 73.0 deg (ff_cold) | met |
| THD, 10 kHz, 0.15 V to VDD - 0.15 V | at most -60 dBc | -74.9 dBc | -56.9 dBc (ss_hot) | met except ss_hot |
| Input noise at 1 kHz | at most 60 nV/rtHz | 47.2 nV/rtHz | 91.6 nV/rtHz (ss_hot) | met at tt, ss_cold, ff_cold |
| Wake-up to 0.1 % | at most 10 us | 6.95 us | 7.27 us (ff_cold) | met |
| Power-down current (ff_hot only) | at most 200 nA | | 4.85 nA (ff_hot) | met |
| Quiescent current (tt only) | at most 250 uA | 113.1 uA | | met |
| CMRR (stretch) | at least 75 dB | 71.2 dB (worst of 20 samples) | | unmet |
| Unity-gain frequency (stretch) | at least 4 MHz | 3.23 MHz | 1.33 MHz (ss_hot) | unmet |
| Untrimmed offset, 3 sigma of 30 samples (reported) | none | 2.05 mV | | reported |
| Model against transistors | at most 10 % | | | not built |
| Sequencer bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack 0 | | | not built |

## 2 Use

Two commands do all the set-up on a fresh machine of the chip kind, from
the repository's root. The first builds the leaf cells and the sequencer and
runs the whole macro, woken by the sequencer, at the typical corner:

    make function

The second is the test command that CI runs. It installs what it needs,
builds everything from source, runs `signoff run` on each configuration in
`signoff/`, and then the project's own tests:

    bash .ci/run

The summing and input stages are drawn. `make layout` writes their GDS
files to build/gds, `signoff run signoff/sikrail_summing.toml` checks the
summing stage (DRC, LVS and the follower's phase margin on the extracted
netlist), `signoff run signoff/sikrail_input.toml` checks the input stage
(DRC, LVS and the transconductance flatness on the extracted netlist), and
`make rule-check` measures LU.b and the wide-metal spacing rules on both.

The project needs these tools, all present on the chip machine: `signoff`
(the sign-off command), ngspice 45 with the kit's OSDI models, xschem, Magic, Icarus
Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` ends with one
verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

## 3 Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics: bias, input, summing, output, feedback string, level shifter |
| spice/ | Hand-written SPICE levels: the op-amp core, the macro, the sequencer's co-simulation wrapper |
| rtl/ | The sequencer, sikrail_ctrl.sv |
| benches/ | ngspice decks, one for each row of the specification, and block checks |
| scripts/ | Bench measurements (sikrail_measure.py), the datasheet plots, the Magic drawing script (draw_layout.tcl), the nSD and EXTBlock layers over rhigh (rhigh_layers.py), the LU.b and wide-metal rule check (rule_check.py) and the layout picture |
| signoff/ | Sign-off configuration, the locked limits, the pending list |
| runs/ | Configuration of the recorded runs outside sign-off (make review-*, make lshift-check) |
| doc/ | Datasheet, design review, design failures |
| tests/ | Tests of the measurement code and the rule check; tests/cases holds their inputs, tests/faults the planted faults |
