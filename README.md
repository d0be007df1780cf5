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
                         divider: C_D1 (+ C_D1X by DIVSEL), C_D2, R_IN to VCM                  |                      |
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
The 30 MHz high-pass between the stages cuts the gain below the band, where the sensor is C0
alone, and a 150 MHz low-pass at the drive's input takes back most of its lead at fp. Both are
rppd and cmim, so their phases track over temperature. See `doc/failures.rst` for how the loop
came to this form and `doc/design_review.rst` for the cases that reviews raised against it.

## Blocks

| block | file | contents |
|---|---|---|
| bias | `cells/bias.spice` | beta multiplier on rppd with cascodes and a start-up that releases, PB and NB references, VCM = VDD/3 from an rppd divider with a cmim bypass |
| divider | `cells/divider.spice` | C_D1 and C_D2 (73.5 fF), C_D1X (73.5 fF) behind an NMOS switch, R_IN (1 Mohm) and R_SNS (0.97 Mohm) returns to VCM |
| gain_stage | `cells/gain_stage.spice` | Miller two-stage OTA with a PMOS input pair, a 16-tap rppd string whose taps are selected onto the inverting input (the switches carry no signal current), C_G to VSS; drawn by `scripts/draw_gain_stage.py` (`doc/layout.rst`) |
| highpass | `cells/highpass.spice` | C_HP (1.0 pF) in series, R_HP (4.8 kohm) to a local 10 pF return that reaches VCM through 20 kohm |
| drive | `cells/drive.spice` | 20 kohm low-pass into a capacitive attenuator (0.3), PMOS pair at a fixed 48 uA, each half steered by CTRL to SNS or to VSS, NMOS mirror returning the left share |
| level | `cells/level.spice` | weak-inversion NMOS detector on OUT2 against a copy of itself at rest, its mean current less 1.6 uA developing CTRL across 150 kohm and 2 pF, 25 ns ripple filter |
| buffer | `cells/buffer.spice` | PMOS source follower in its own well, AC-coupled with its own gate bias, into the 2 pF pad |
| clamp | `cells/clamp.spice` | one schottky_nbl1 cell from SNS to each rail, against steps on the sensor bias (`doc/sns_clamp.rst`) |
| himsa | `cells/himsa.spice` | `himsa_core`, the loop with its opening points (IN1, each stage's feedback) as ports, and `himsa`, the core with the points joined |

| pin | kind | function |
|---|---|---|
| SNS | analog | sensor node, driven by a current and sensed, DC near VCM through 0.97 Mohm, AC-coupled off-chip, clamped to both rails |
| OUT | analog | buffered oscillation into 2 pF |
| TRIM0 to TRIM3 | static digital | feedback-tap code of both gain stages, TRIM3 is the MSB, gain rises with the code |
| DIVSEL | static digital | 1 adds C_D1X to the divider (more gain, more pull) |
| VDD, VSS | supply | 1.08 to 1.32 V |

Every bench reaches the loop through `himsa` or `himsa_core`; the loop, trim, tempco and
start-up benches open it at IN1, and `stage_pm` opens each stage's own feedback.

## Results

Every figure below is from transistors with the gain stage extracted from its layout (the other
blocks are schematics with estimated wire loads); none comes from the model, which is not built
yet. Each cell gives the worst of the three sensors unless it names one. The sources are:

- **CI**: the `.ci/run` on a clean clone of commit 33daca5 (8 cores, empty HOME, 76 minutes).
  Its `gain_stage` sign-off passed (SIGNOFF PASS). Its `himsa` sign-off ended SIGNOFF FAIL
  because runs gave no value: the loop bench at slow_cold passed signoff's default 30-minute
  limit, and the tempco and stage_pm benches at typ, slow and slow_cold and loop sample 5 were
  killed for memory (decks that kept every AC plot, 5.6 to 7.8 GB each). Afterwards the long
  benches got 100 minutes and free their plots each step; the sign-off was not run again in
  this session. No row that gave a figure missed, apart from the pending ones.
- **sim**: one bench at one corner with `signoff sim ... --samples 0` on the commit named.

| row | limit | typ | slow | slow_cold | fast | source, status |
|---|---|---|---|---|---|---|
| excess_gain | 4 or more | 5.18 | 5.03 | 7.03 | 4.61 | CI; slow_cold sim at ac33bc4 (4 um steering); met |
| excess_gain_mismatch (10 samples, typ) | 4 or more | 4.58 | | | | sim at 33daca5's circuit, 10 samples; met |
| spurious_gain (own) | 0.8 | 0.43 | 0.48 | 0.62 | 0.35 | CI; slow_cold sim at ac33bc4; met |
| spurious_gain_typ (own) | 0.5 | 0.43 | | | | CI; met |
| tempco (ppm/C) | 3 | 1.64 | 1.92 | | 1.83 | fast CI; typ and slow sim at d665ce7 (slow_cold runs the same temperatures as slow); met |
| stage_phase_margin (deg) | 55 | | | 58.6 | 60.8 | fast CI; slow_cold sim at d665ce7; typ and slow not measured since the benches were mended |
| stage_phase_margin_drawn (deg) | 55 | | | 69.3 | | CI, worst over corners and codes; met |
| startup_time (us) | 20 | 3.39 | 4.05 | 3.56 | 3.33 | CI; met |
| amplitude_settle (own, us) | 8 | 5.20 | 5.80 | 6.03 | 4.29 | CI; met |
| output_swing (Vpp) | 0.3 | 0.497 | 0.574 | 0.446 | 0.444 | CI; met |
| oscillates_typ (ppm) | 1000 | 741 | | | | CI; met |
| oscillates (ppm) | 2500 | 741 | 1194 | 1295 | 206 | CI; met |
| zero_offset (own, ppm) | 300 | 165 | 87 | 66 | 293 | CI; met, with no margin at fast |
| power (mW) | 7.5 | 3.89 | | | | CI, typ; met |
| dead_sensor (own, V) | 0.02 | 3e-8 to 2e-6 over the four corners | | | | CI; met |
| open_sns (own, V) | 0.02 | 0.70 | | | | CI, typ; missed, pending |
| supply_pushing (stretch, ppm/V) | 20 | 382 | 324 | 428 | 375 | CI; slow_cold sim at ac33bc4; missed, gates nothing |
| allan_floor (estimate), model_agreement | 10 Hz, 300 ppm | | | | | model not built, pending; the flicker estimate of `doc/flicker.rst` gives 4.3 Hz at typ |

The first cut (both stages clipping, schematic stage, the last README's run) had an excess gain
of 3.87 at fast, a tempco of 3.03 to 4.24 ppm/C and pushing of 663 to 1730 ppm/V, and ran
about 1310 ppm from its own AC zero at typ. The chosen settings (`bench/trim_settings.spice`,
from the `trim` sweep at typ) are DIVSEL 0 with codes 9, 10 and 11 for 631, 721 and 919 plates;
in that sweep the excess gain at typ is 5.55, 5.85 and 5.82 and the other-zero gain 0.47, 0.47
and 0.42, before the steering devices went from 4 to 2 um. The crossing runs
(`doc/crossings.rst`) miss the excess gain at fast, hot and low supply, and the amplitude loop
still rings at 10 us with ff transistors and wcs passives; both stand in `signoff/pending`.

![Start-up at typical, 721 plates](doc/startup_721.png)

The plot is from the `startup` bench at typ on 721 plates (DIVSEL 0, code 10), commit 33daca5;
`make run` redraws it.

## Using it

Two commands cover normal work:

- `make run` draws the gain stage, simulates the whole loop at typical on the 721-plate sensor
  model, prints its frequency, amplitude, settling and power, and writes `doc/startup_721.png`.
  It takes about 15 minutes on one core.
- `make check` runs the tests, prints `signoff/pending`, draws the gain stage and runs
  `signoff run` on every configuration in `signoff/` (`gain_stage.toml`, the drawn stage, and
  `himsa.toml`, the loop).

Longer sweeps are make targets in `signoff/sweeps/`, which `make check` does not run:

- `make trim` repeats the trim sweep at typical (about 25 minutes) and rewrites
  `bench/trim_settings.spice`.
- `make budget` runs the phase-budget bench at the four corners and rewrites the generated
  table `doc/phase_budget.rst`; `doc/flicker.rst` takes its estimate from the same runs.
- `make crossings` runs the bias, loop, stage_pm and start-up benches at the three crossing
  corners (`doc/crossings.rst`).
- `make halving` runs the start-up transient at 150, 300 and 600 steps a period at typical
  (about 35 minutes) and checks the step correction (`doc/halving.rst`).
- `make tables` regenerates the gm/ID and switch tables in `tables/` from ngspice, and
  `make layout-png` the layout plot.

The project needs the `signoff` command (the sign-off tool installed on this machine), ngspice
with the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Python 3
with the packages in `requirements.txt`, and make. `signoff run` ends with its verdict, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which lists every unmet row and every part of the specification not built
yet, each with its reason.
