# Hebline

Hebline is the 2.5-bit front-end stage of a 10-bit, 10 MS/s pipeline ADC on SKY130 at 1.8 V.
The sampled charge stays on a bottom-plate MIM array, and an open-loop cascoded NMOS pair with a
res_high_po pi-load amplifies the residue by a nominal 3.9. A half-scale replica of the amplifier,
held by a Miller two-stage OTA, sets the gain, and a second replica loop sets the output common mode.

## 1. Block diagram

```
 VINP/VINN ──► sample_array (16+1 units a side) ──► top plates ──► amp_core (main pair) ──► VRESP/VRESN
                   ▲ DAC and dither switches                           ▲ tail line, CM line
 VREFP/VREFN ─► ladder ──► comparator x6 ──► THERM[6:1]     gain_ota ◄── amp_core (replica) ──► cm_amp
 CLK, EN ─────► clockgen (phases, strobe, switch drivers)    bias ──► gain_ota, cm_amp
 DITHER, TRIM[3:0] (bench sources until the estimator logic exists)
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, and `cells/hebline_stage.sp`
instantiates them. The benches in `benches/` are plain ngspice decks, and the Python package
`measure/` takes the figures that need a fit, an integration or a search from the records the
decks write.

## 2. Results

The table below gives each row of the specification as measured on the schematic. Every figure
comes from the bench named in its row, at the corner of its column, in the run of
`signoff run signoff/hebline.toml` that `.ci/run` made on this release (tt is typical at 1.8 V
and 27 C, slow is ss at 1.7 V and -40 C, fast is ff at 1.9 V and 85 C; the noise row runs each
corner at 85 C).

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| gain (V/V) | 3.8 to 4.0 | 3.911 | 4.063 | 3.828 | stage | pending at slow |
| function_tt, error (LSB) | 0.5 | 0.100 | | | stage | met |
| function, error (LSB) | 0.5 | 0.100 | 0.115 | 0.211 | stage | met |
| power (mW) | 1.5 at tt | 0.613 | 0.412 | 0.984 | stage | met |
| peak residue (mV) | | 359.5 | 361.6 | 356.3 | stage | printed |
| settling (ns) | 40 | 32.6 | 50.7 | 24.0 | settle | pending at slow |
| noise at 85 C (uVrms) | 200 | 198.9 | 192.7 | 208.2 | noise | pending at fast |
| threshold, mean + 3 sigma of 50 samples (mV) | 31 | 22.75 | | | threshold | met, project bound of 21 mV pending |
| wake (us) | 1.0 | 1.29 | 1.99 | 1.89 | wake | pending |
| gain_loop_pm (deg) | 50 | 73.4 | 56.9 | 88.2 | loops | met |
| cm_loop_pm (deg) | 50 | 76.4 | 86.2 | 72.6 | loops | met |
| startup (us) | 2.0 | 0.87 | 1.53 | 1.78 | startup | met |
| power_down, stretch (uA) | 1.0 at fast | | | 5.15 | pd | printed, missed |
| sndr, model_match | | | | | model | not built |
| estimator and flow rows | | | | | logic, flow | not built |

Figure 1 shows the residue of the 40 staircase conversions and the error of the reconstructed
input at tt. It was drawn by `doc/plots.py` from the stage bench record at tt of the same
`signoff run`.

![Stage transfer at tt](doc/plots/transfer_tt.png)

Rows marked pending are listed in `signoff/pending` with their reason. The real-number model, the
estimator logic, its flow and the layout of the amplifier are not built yet.

## 3. Commands

The machine needs ngspice, the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool
`signoff` on the PATH. Only SIGNOFF PASS, the last line of `signoff run`, counts as signed off.
Each command below installs the Python packages it uses into `build/venv` first.

| Command | What it does |
|---|---|
| `make stage` | runs the whole stage at typical through `signoff sim` and prints its figures |
| `make test` | unit tests of `measure/`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make stimulus` | regenerates the seeded bench stimulus files `benches/*_stimulus.inc` |
| `make plots` | redraws `doc/plots/transfer_tt.png` from the last `make stage` run |
| `make lock` | copies the locked limits into `signoff/` (only where the shared lock is present) |

CI runs `.ci/run`, which installs the Debian packages it needs and calls `make test`.

## 4. Measurement conventions

- The residue is read 1 ns before each rising CLK edge, the decisions at the same instant and the
  input at the falling edge. The first two conversions of a record are warm-up and are not fitted.
- error_lsb fits residue = c0 + c1 v + c3 v^3 over the conversions, where v = Vin - D Vr/4 + t Vr/16,
  clips the residue to the backend's +/-0.5 V, inverts the fit and reports the largest error of the
  reconstructed input in 10-bit LSB. Vr is the mean reference measured at the stage's pins, because
  the converter's full scale is the reference that reaches it. The residue is not quantised.
- gain is c1 of the same fit.
- The noise figure is an estimate from .noise at 85 C: the noise across the sampling capacitors in
  the track configuration adds one for one, and the amplifier's output noise in the amplify
  configuration (top plates held at VCMI through their switch) is divided by the amplifier gain and
  by beta. Both are integrated from 1 Hz to 100 GHz. In this bench the next stage is its 265 fF
  sampling capacitance, because its own sampled noise belongs to it.
- Ideal elements appear only in benches, as instruments: 0 V series sources that open the loops
  for their loop gain, a noiseless probe across the sampling capacitors, the switches that force
  loop nodes in the startup bench, and the static phase levels of the noise bench. No cell holds one.
- DITHER comes from a seeded 31-bit LFSR sequence and TRIM is held at mid code 8 by bench sources,
  until the estimator logic drives them.

## 5. Parts not built yet

The estimator logic `hebline_digital`, the real-number model and the drawn amplifier are not part
of this release. The rules below are fixed for them already.

- TRIM moves by one step only when the estimated stage gain leaves 3.9 +/- 1.5%, so a step of up
  to 2.3% cannot hunt across the window. The estimator holds, and the coefficient change waits,
  until the replica loop has settled after each move.
- EN low restarts the 32-conversion hold-off counter asynchronously, with a release synchronised
  to CLK, and leaves the coefficients untouched. The logic bench runs the stopped-clock power-down
  sequence.
- The model takes the dither and DAC steps of a mismatch run of the sampling array, because the
  gain estimate assumes the dither step is exactly Vr/16.
- THERM is valid from 5 ns after a falling CLK edge to the next falling edge, and the flow
  constrains it so.

## 6. Documents

- `doc/design_review.rst` holds the review findings with their fixes and the runs that cover them.
- `doc/failures.rst` keeps each design failure met, with its cause and fix.
