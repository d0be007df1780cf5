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
model built on the same netlists, and the column "typ, schematic stage", where the gain stage is
its schematic without wire loads. Each cell gives the worst of the three sensors unless it names
one. The datasheet (`doc/datasheet.rst`) holds the full per-corner table and the curves. The
sources are:

- **CI**: the `.ci/run` on a clean clone of commit 3dac41f (8 cores, empty HOME, 51.5 minutes
  of wall time, nothing else running). 203 tests passed. `gain_stage`: SIGNOFF PASS. `himsa`:
  SIGNOFF OPEN, 23 of 24 rows met, failing only `open_sns`, which stands in `signoff/pending`.
  Both planted faults were caught (`startup_sink_too_weak` by `bias_release`, 13.2% at worst, and
  `level_load_short` by `model_agreement`, 547 ppm at worst). The specification rows took 27
  minutes and the faults 20, most of it four model runs of the faulty circuit, whose transient
  takes two to three times as long as that of the sound one. CI does not yet meet its 30-minute aim.
- **Schematic view**: `make schematic-view` at commit 0e38cc4, at typ only (`signoff sim
  signoff/himsa.toml BENCH --schematic`, the benches one after another, about 16 minutes of wall
  time). Its figures are in the generated table `doc/schematic_view.rst`. They are the same to
  four digits as those of an earlier run of the same circuits through a copied configuration
  (6b73a82).

| row | limit | typ | typ, schematic stage | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|---|
| excess_gain | 4 or more | 5.18 | 4.95 | 5.03 | 6.32 | 4.61 | met |
| excess_gain_mismatch (10 samples, typ) | 4 or more | 4.83 | not run | | | | met |
| spurious_gain (own) | 0.8 | 0.43 | 0.42 | 0.48 | 0.57 | 0.35 | met |
| spurious_gain_typ (own) | 0.5 | 0.43 | 0.42 | | | | met |
| tempco (ppm/C) | 3 | 1.65 | 1.61 | 1.92 | 1.92 | 1.84 | met |
| stage_phase_margin (deg) | 55 | 61.7 | 62.6 | 60.9 | 58.6 | 60.8 | met |
| stage_phase_margin_drawn (deg) | 55 | 69.3 over every corner and code | not run | | | | met |
| startup_time (us) | 20 | 3.40 | 3.47 | 4.06 | 3.56 | 3.34 | met |
| amplitude_settle (own, us) | 8 | 5.20 | 5.27 | 5.81 | 6.03 | 4.31 | met |
| output_swing (Vpp) | 0.3 | 0.497 | 0.493 | 0.574 | 0.446 | 0.443 | met |
| oscillates_typ (ppm) | 1000 | 748 | 767 | | | | met |
| oscillates (ppm) | 2500 | 748 | 767 | 1200 | 1302 | 212 | met |
| zero_offset (own, ppm) | 300 | 165 | 153 | 87 | 66 | 293 | met, with little margin at fast |
| power (mW) | 7.5 | 3.89 | 3.89 | | | | met |
| bias_startup (us) | 3 | 0.85 | 0.85 | 1.00 | 0.92 | 0.74 | met |
| dead_sensor (own, V) | 0.02 | 4e-8 | 3e-8 | 4e-7 | 2e-6 | 2e-8 | met |
| open_sns (own, V) | 0.02 | 0.80 | 0.80 | 0.70 | 0.64 | 0.84 | missed, pending (the counting window rejects it) |
| sns_clamp (own, V) | 0.5 | 0.40 | 0.40 | 0.39 | 0.43 | 0.40 | met |
| sns_clamp_cap (own, fF) | 10 | 5.04 | 5.04 | 5.10 | 5.08 | 4.99 | met |
| supply_pushing (stretch, ppm/V) | 20 | 382 | 371 | 324 | 446 | 375 | missed, gates nothing |
| model_agreement (model, ppm) | 300 | 46.5 | 47.6 | 79.5 | 59.8 | 31.9 | met |
| model_product_phase, model_product_gain (own, model) | 1.5 deg, 10% | 0.66, 5.5 | 0.72, 5.7 | 0.89, 7.2 | 0.75, 5.6 | 0.49, 4.3 | met |
| allan_floor (model, estimate, Hz) | 10 | 3.80 | 3.71 | 4.89 | 6.87 | 3.22 | met |
| allan_floor_stretch (stretch, Hz) | 3 | 3.80 | 3.71 | 4.89 | 6.87 | 3.22 | missed, gates nothing |

The column "typ, schematic stage" is from the schematic-view run of 0e38cc4, and every other cell
is from the CI run of 3dac41f, as is the status column. Both runs have the same circuits, trim
and bench decks (the model bench of 3dac41f also picks the trim), so the two typ columns differ
only in the view of the gain stage. Mismatch samples
and the drawn stage alone have no schematic figure.

Since that run the loop gained the SNS servo with a cascoded drive mirror (`doc/sns_servo.rst`),
STEER from a PB copy across rppd, a level block sized for matching with its pole at 75 ns, and
the trim sweep's own codes (10, 10 and 11, `make trim` at ed60191). The clean-clone `.ci/run` of
9b4c728 on that circuit gave `gain_stage`: SIGNOFF PASS, and the loop bench met every row at every
corner (4.63 at worst over its ten mismatch samples at typ), but the `himsa` specification failed
on the start-up bench at slow_cold (no operating point in one AC zero deck), the model bench at
slow (its NB consistency check) and `bias_step_recovery` at slow_cold (1421 us against 200). The
table above is therefore still that of 3dac41f. The Design failures note gives each of the three
("Sign-off run of 9b4c728"), and `doc/mismatch.rst` and `doc/phase_budget.rst` are from earlier
circuits (503a5f4 and 306e4b8). Since 31144c2 the servo can source 3 uA more into SNS, and the
`bias_step` bench meets `bias_step_recovery` at every corner (42.9 us at worst, at slow_cold,
`signoff sim` one corner at a time). The clean-clone run has not been repeated on that circuit.

After that run the drive's steering devices went to 3 um, with STEER across 27 kohm and a larger
series plate in the input attenuator. The loop bench of f91e245 (`--samples 0`) then gave an
excess gain of 4.91 to 6.36 over the four corners, fast at 1.08 V and 70 C, ss_bcs and ff_wcs, a
factor of 1.29, against 4.50 to 5.99 before (Design failures, "Excess gain at fast, 1.08 V and
70 C"). Of the other benches only the start-up bench at fast and at ff_wcs (721 plates) and
`stage_pm` at fast have been run on that circuit.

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
- `make crossings` runs the bias, loop, stage_pm and start-up benches at the three crossing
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
