# Himsa

Himsa is the sustaining amplifier of one channel of a wearable breath monitor. It keeps a CMUT
resonant humidity or vapour sensor oscillating at its parallel resonance (about 44.83 MHz) and
gives a buffered copy of the oscillation to the frequency counter. It is an amplifier-based
Colpitts loop on IHP SG13G2 sg13_lv devices, for a supply of 1.08 to 1.32 V and 0 to 70 C.

```
 44 V -- R_B --+
               |
 sensor (BVD) -+-- C_B --+-- SNS (pin, 0.5 pF) <---------- drive (steered pair) <---------------+-- CTRL <-- level <--+
                         |                                                                     |                      |
                         divider: C_D1 (+ C_D1X by DIVSEL), C_D2, R_IN to VCM, R_SNS to SENSE  |                      |
                         servo: SENSE against VSNS --> correction into the drive's mirror      |                      |
                         |                                                                     |                      |
                        IN1 --> gain stage 1 --> OUT1 --> high-pass --> IN2 --> gain stage 2 --> OUT2 ----------------+--> buffer --> OUT (2 pF)
                                TRIM[3:0]                                       TRIM[3:0]

 bias: beta multiplier with start-up --> PB, NB, VCM to every block
```

The sensor hangs between SNS and ground. The drive is a transconductance pair that feeds a
current into SNS, so the sensor keeps its own Q and nothing resistive or capacitive of the drive
loads it. Both gain stages stay in their linear range. The amplitude loop (`level`) detects OUT2
and steers part of the drive's current away from SNS until the loop gain is one, so the loop runs
where its small-signal zero of loop phase says, within the `zero_offset` row. The pair's own
current never changes with the regulation, which keeps the drive's phase where it is at start-up.
A slow servo holds SNS's DC at VDD/4 through a correction current into the drive's mirror
(`doc/sns_servo.rst`).
The 30 MHz high-pass between the stages cuts the gain below the band, where the sensor is C0
alone, and a 150 MHz low-pass at the drive's input takes back most of its lead at fp. Both are
rppd and cmim, so their phases track over temperature. See `doc/failures.rst` for how the loop
came to this form and `doc/design_review.rst` for the cases that reviews raised against it.

## Blocks

| block | file | contents |
|---|---|---|
| bias | `cells/bias.spice` | beta multiplier on rppd with cascodes and a start-up that releases, PB and NB references, VCM = VDD/3 from an rppd divider with a cmim bypass |
| divider | `cells/divider.spice` | C_D1 and C_D2 (73.5 fF), C_D1X (73.5 fF) behind an NMOS switch, R_IN (1 Mohm) to VCM, R_SNS (0.97 Mohm) to SENSE with 0.2 pF to VSS |
| gain_stage | `cells/gain_stage.spice` | Miller two-stage OTA with a PMOS input pair, a 16-tap rppd string whose taps are selected onto the inverting input (the switches carry no signal current), C_G to VSS; drawn by `scripts/draw_gain_stage.py` (`doc/layout.rst`) |
| highpass | `cells/highpass.spice` | C_HP (1.0 pF) in series, R_HP (4.8 kohm) to a local 10 pF return that reaches VCM through 20 kohm |
| drive | `cells/drive.spice` | 19.4 kohm low-pass into a capacitive attenuator (0.35), PMOS pair at a fixed 48 uA, each half steered by CTRL to SNS or to VSS against STEER (5 uA from PB across 27 kohm rppd), cascoded NMOS mirror returning the left share with a 12 uA bleed (3 uA of it standing into CORR and SNS) and a 2.4 uA share copy, its diode node CORR taking the servo's correction |
| servo | `cells/servo.spice` | DC servo on SNS: error amplifier of SENSE against VSNS = VDD/4 (rhigh tap), PI integrator (1.5 Mohm, 5 pF) at TUNE, -10 to +10 uA of correction into CORR through a degenerated pair (`doc/sns_servo.rst`) |
| level | `cells/level.spice` | weak-inversion NMOS detector on OUT2 against a copy of itself at rest, its mean current less 1.6 uA developing CTRL across 150 kohm and 0.5 pF, 25 ns ripple filter, sized for matching |
| buffer | `cells/buffer.spice` | PMOS source follower in its own well, AC-coupled with its own gate bias, into the 2 pF pad |
| clamp | `cells/clamp.spice` | a schottky_nbl1 cell from SNS to VDD and a grounded-gate NMOS to VSS, against steps on the sensor bias (`doc/sns_clamp.rst`) |
| himsa | `cells/himsa.spice` | `himsa_core`, the loop with its opening points (IN1, each stage's feedback) as ports, and `himsa`, the core with the points joined |

| pin | kind | function |
|---|---|---|
| SNS | analog | sensor node, driven by a current and sensed, DC held at VDD/4 by the servo, AC-coupled off-chip, clamped to both rails; the sensor bias must come up before VDD or ramp no faster than 1.5 V/ms |
| OUT | analog | buffered oscillation into 2 pF |
| TRIM0 to TRIM3 | static digital | feedback-tap code of both gain stages, TRIM3 is the MSB, gain rises with the code |
| DIVSEL | static digital | 1 adds C_D1X to the divider (more gain, more pull) |
| VDD, VSS | supply | 1.08 to 1.32 V |

Every bench reaches the loop through `himsa` or `himsa_core`; the loop, trim, tempco,
start-up and `bias_step` benches open it at IN1, and `stage_pm` opens each stage's own feedback.
The `servo` bench alone builds only the blocks that set SNS's DC, without the gain stages, and
opens the servo at SENSE.

## Results

Every figure below is from transistors with the gain stage extracted from its layout (the other
blocks are schematics with estimated wire loads), except the model's rows, which come from the
model built on the same netlists. Each cell gives the worst of the three sensors unless it names
one. The datasheet (`doc/datasheet.rst`) holds the full per-corner table and the curves. The
source is:

- **CI**: the `.ci/run` on a clean clone of commit 2f38420 (8 cores, empty HOME, 47 minutes of
  wall time with nothing else running: the specification rows took 24.5 minutes and the faults
  17.7). 218 tests passed. `gain_stage`: SIGNOFF PASS. `himsa`: SIGNOFF OPEN, 29 of 37 items met,
  failing only `open_sns` and the seven counter rows, which stand in `signoff/pending`. Both
  planted faults were caught (`startup_sink_too_weak` by `bias_release`, 13.2% at worst, and
  `level_load_short` by `model_product_gain`, 30.0% at worst). Its model bench's trim pick at
  typ is the stored include. CI does not yet meet its 30-minute aim.

| row | limit | typ | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| excess_gain | 4 or more | 5.97 | 5.96 | 5.29 | 5.47 | met |
| excess_gain_fast_hot_low (own, fast at 1.08 V and 70 C) | 4 or more | | | | 5.03 | met |
| excess_gain_mismatch (10 samples, typ) | 4 or more | 5.10 | | | | met |
| spurious_gain (own) | 0.8 | 0.47 | 0.56 | 0.48 | 0.39 | met |
| spurious_gain_typ (own) | 0.5 | 0.47 | | | | met |
| tempco (ppm/C) | 3 | 1.58 | 1.86 | 1.86 | 2.11 | met |
| stage_phase_margin (deg) | 55 | 65.3 | 64.4 | 62.3 | 64.6 | met |
| stage_phase_margin_drawn (deg) | 55 | 71.8 over every corner and code | | | | met |
| startup_time (us) | 20 | 3.49 | 4.34 | 4.14 | 3.00 | met |
| amplitude_settle (own, us) | 8 | 4.19 | 5.16 | 5.65 | 3.48 | met |
| envelope_overshoot (own, %) | 20 | 10.9 | 11.2 | 16.6 | 3.65 | met |
| output_swing (Vpp) | 0.3 | 0.467 | 0.535 | 0.342 | 0.448 | met |
| oscillates_typ (ppm) | 1000 | 646 | | | | met |
| oscillates (ppm) | 2500 | 646 | 1115 | 1247 | 101 | met |
| zero_offset (own, ppm) | 300 | 45.1 | 64.9 | 55.9 | 10.3 | met |
| power (mW) | 7.5 | 4.77 | | | | met |
| bias_startup (us) | 3 | 0.85 | 1.00 | 0.92 | 0.74 | met |
| bias_release (own, %) | 1 | 0.003 | 0.004 | 0.0002 | 0.003 | met |
| dead_sensor (own, V) | 0.02 | 3e-8 | 1.4e-7 | 4e-7 | 2e-8 | met |
| open_sns (own, V) | 0.02 | 0.86 | 0.80 | 0.60 | 0.89 | missed, pending (the counting window rejects it) |
| sns_clamp (own, V) | 0.5 | 0.40 | 0.40 | 0.43 | 0.40 | met |
| sns_clamp_cap (own, fF) | 10 | 5.04 | 5.10 | 5.08 | 4.99 | met |
| servo_phase_margin_startup, _regulated (own, deg) | 55 | 142, 71 | 128, 94 | 126, 69 | 138, 64 | met |
| sns_dc (own, mV) | 30 | 2.3 | 0.7 | 0.3 | 3.7 | met |
| bias_step_recovery (own, us) | 200 | 25.6 | 42.1 | 42.8 | 15.0 | met |
| supply_pushing (stretch, ppm/V) | 20 | 373 | 411 | 501 | 398 | missed, gates nothing |
| model_agreement (model, ppm) | 300 | 10.7 | 15.4 | 4.6 | 10.6 | met |
| model_product_phase, model_product_gain (own, model) | 1.5 deg, 10% | 0.68, 5.6 | 0.90, 7.2 | 0.61, 4.6 | 0.66, 5.7 | met |
| allan_floor (model, estimate, Hz) | 10 | 4.69 | 5.49 | 7.36 | 4.28 | met |
| allan_floor_stretch (stretch, Hz) | 3 | 4.69 | 5.49 | 7.36 | 4.28 | missed, gates nothing |

Every cell is from the CI run of 2f38420, as is the status column. The schematic view
(`make schematic-view`, `doc/schematic_view.rst`) is from 0e38cc4, an older circuit, and has
not been run again.

At ss transistors with bcs passives, 1.08 V and 0 C, a crossing that no sign-off corner takes,
the stage_pm bench gives 58.7 deg for stage 2 and 69.5 deg for stage 1 (commit bdf89e6, the
crossings corner ss_bcs_cold_low, `doc/crossings.rst`).

The runs named in the next two paragraphs are of an earlier gain stage, whose second stage
carried 0.71 times its present current. Over the operating box, the loop bench of adb3139
(`signoff sim ... loop --samples 0`, one corner at a time) gave an excess gain of 4.96 to 6.42
over the four corners, fast at 1.08 V and 70 C, ss_bcs (5.82 to 6.24) and ff_wcs (5.59 to 6.02), a factor of 1.29 between the lowest and
the highest (Design failures, "Excess gain at fast, 1.08 V and 70 C"). The trim rule's target
is 5.85 at typ, so that its pick keeps 4.8 over the box (Datasheet, "Trim procedure").

Over mismatch, `make mismatch`'s runs on adb3139 (its commands, with the corners run side by
side) are in the generated table `doc/mismatch.rst`. Taking the least of the three sensors in
each sample, the mean less three sigma of the excess gain is 4.52 at typ and 4.38 at slow_cold,
but 3.54 at fast, where two of the 30 samples fall under 4 (3.85 and 3.34). In the loop of 3.34,
SNS sat 28 mV above its target, which points to the servo's range (Design failures, "Mismatch at
fast"). The phase budget (`doc/phase_budget.rst`) is from `make budget`'s runs on 02c4958, whose
circuit is that of adb3139.

The Allan estimate was missed through SNS until the low-side clamp became an NMOS: the kit's
model of the Schottky cell that stood there put a flicker current on SNS worth 28 mV per root Hz
at 1 Hz (`doc/failures.rst`, "Allan floor missed through the SNS clamp"). The per-corner noise
budget is in `doc/noise_budget.rst`.

![Start-up at typical, 721 plates](doc/startup_721.png)

The plot is from the `startup` bench at typ on 721 plates (DIVSEL 0, code 10), commit 33daca5;
`make run` redraws it.

## Using it

Two commands cover normal work:

- `make run` draws the gain stage, simulates the whole loop at typical on the 721-plate sensor
  model, prints its frequency, amplitude, settling and power, and writes `doc/startup_721.png`.
  It takes about 8 minutes on one core.
- `make check` runs the tests, prints `signoff/pending`, draws the gain stage and runs
  `signoff run` on every configuration in `signoff/` (`gain_stage.toml`, the drawn stage, and
  `himsa.toml`, the loop).

Longer sweeps are make targets in `signoff/sweeps/`, which `make check` does not run:

- `make trim` repeats the trim sweep at typical (about 20 minutes) and rewrites
  `bench/trim_settings.spice`.
- `make budget` runs the phase-budget bench at the four corners and rewrites the generated
  table `doc/phase_budget.rst`; `doc/flicker.rst` takes its estimate from the same runs.
- `make crossings` runs the bias, loop, stage_pm and start-up benches at the four crossing
  corners (`doc/crossings.rst`).
- `make halving` runs the start-up transient at 50, 75, 150, 300 and 600 steps a period at typical
  and checks the step correction (`doc/halving.rst`).
- `make schematic-view` runs the loop's benches at typical with the gain stage as its schematic
  (`signoff sim signoff/himsa.toml BENCH --schematic`), one bench at a time (about 14 minutes), and rewrites the
  generated table `doc/schematic_view.rst`.
- `make mismatch` runs fixed-seed mismatch samples, 30 of the loop bench at typ, slow_cold and
  fast and 5 of the start-up bench on 721 plates at slow and ff_wcs, two runs at a time, and
  rewrites the generated table `doc/mismatch.rst` (least, mean and sigma of the excess gain, SNS DC
  and OUT2 amplitude, and mean less three sigma of the excess gain against 4).
- `make datasheet RUN="..."` rewrites the datasheet's table (`doc/results.rst`) and curves from
  the sign-off run in `build/signoff/himsa`, naming it RUN.
- `make tables` regenerates the gm/ID and switch tables in `tables/` from ngspice, and
  `make layout-png` the layout plot.

The project needs the `signoff` command (the sign-off tool installed on this machine), ngspice
with the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Python 3
with the packages in `requirements.txt`, and make. `signoff run` ends with its verdict, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which lists every unmet row and every part of the specification not built
yet, each with its reason.
