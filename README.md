# Borlume

Borlume is the analog front end of one channel of an imaging optical-wireless receiver on SKY130. Four photodiode pixels share one transimpedance amplifier through a 4:1 deep-n-well switch array. A shunt-feedback inverter TIA with series-inductor peaking drives a two-stage limiter, whose offset-cancellation loop nulls the output at the data's mean. Bias comes from mirrors off a 50 uA reference, and a 10 uA test injector lets a production tester drive the selected pixel's path without light. The target is a BER of 1e-12 at 500 Mb/s from 3 uA peak-to-peak, at 1.62 to 1.98 V and -40 to 125 C.

```
 PIX0..3 --+-- RB -- VPB                 shunt to VPB while unselected
           |
         Sw0..3 <-- G0..3, G0..3 bar -- sel_decoder <-- SEL1:0, PWDN
           |
          SUM ---- L 10 nH (off chip) ---- TIN ---- TIA core ---- OUT ---> limiter stage 1 (+)
           |                               ^           |          VREF --> limiter stage 1 (-)
           |                               +-- RF || CF              limiter stage 2 --> OUTP, OUTN
 test_injector --> selected PIX                         offset_loop: OUTP, OUTN --> stage-1 outputs
   ^ TDATA, TEST_EN, SEL1:0            bias <-- IREF 50 uA: limiter, offset loop, injector tail
```

Every block is a hand-written SPICE subcircuit under `spice/`, and `spice/borlume.spice` wires them together and carries the four switch-well diodes. The testbenches are plain ngspice decks under `benches/`, built around the fixtures of `benches/harness.spice` (photodiode models, the external inductor with Q = 8 at 500 MHz, the next-stage slicer load, TDATA through 50 ohm, static pins through 1 kohm, IREF as a 50 uA source).

| block | file | contents |
|---|---|---|
| TIA core | `spice/tia_core.spice`, drawn by `layout/tia_core.py` | series and shunt pixel switches in deep n-well, pixel bias resistors, three-stage inverter amplifier with a PMOS-light first stage, a MIM from VDD to TIN for supply rejection, RF and CF, VREF and VPB replicas, decoupling MIMs, power-down footer |
| select decoder | `spice/sel_decoder.spice` | static 2:4 decoder with true and complement outputs |
| limiter | `spice/limiter.spice` | LVT PMOS first stage, NMOS second stage, resistor loads, neutralization, an NMOS output stage that forms with stage 2 a second-order section limiting the band |
| offset loop | `spice/offset_loop.spice` | 1 Mohm sense resistors, one floating 18.6 pF MIM, NMOS transconductor into the stage-1 outputs |
| bias | `spice/bias.spice` | mirrors off IREF for the limiter, the offset loop and the 10 uA injector tail |
| test injector | `spice/test_injector.spice` | TDATA buffer, NMOS pair, VDUMP replica, its own select decode that steers the current onto the selected pixel |

## Ports

| port | direction | description |
|---|---|---|
| PIX0..PIX3 | input | photodiode cathodes |
| SUM, TIN | output, input | switch common node and TIA input, joined by the external inductor |
| OUTP, OUTN | output | limiter outputs |
| TDATA | input | test data, CMOS levels |
| TEST_EN | input | static, high enables the injector |
| SEL1, SEL0 | input | static pixel select |
| PWDN | input | static, high powers the receiver down |
| IREF | input | 50 uA reference current into the pin |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Layout

The TIA core is drawn by `layout/tia_core.py`, one klayout.db script that draws every device with explicit shapes and places and wires them by hand. `make layout` writes `build/gds/tia_core.gds`, which is never committed. The core measures 100 um by 84 um (8378 um2 of bounding box, as signoff reports it) and is shown in `doc/tia_core_layout.png`, made by `make layout-picture` from the built GDS.

| part | placement | notes |
|---|---|---|
| switch array | lower left, under the amplifier | one deep n-well at VDD with four identical isolated p-wells in a row (2.85 um by 6.84 um each, 19.49 um2 and 19.38 um), n-well ring to VDD, p+ guard ring to VSS. Each p-well holds its series switch (two fingers sharing the SUM diffusion), its shunt switch and a body tap to its pixel. The SUM strap is flanked by grounded li and metal1, and the VPB bus runs below the wells behind a grounded metal2 line. |
| amplifier | middle | NMOS row under a PMOS row in one n-well. From left to right the power-down inverter, the VPB replica, the VREF replica, then gain stage and load for stages 1 to 3. The VREF replica and stage 1 are identical columns of 16 NMOS and 11 PMOS fingers with the same orientation. The 40-finger footer sits centred under the rows, on a metal1 and metal2 VCORE bus. |
| resistors | right | four bias chains of five 0.35 um by 25 um res_high_po strips, joined in li, and RF as one 1.41 um by 34 um strip, in one p+ guard ring. CF (1 um MIM) sits beside the ring at RF's FB end. |
| capacitors | top, mirrored | VPB (32 um), VREF (22 um) and VCORE (30 um) MIMs on one VSS bottom plate, top plates facing the amplifier. |
| supply coupling | top left, above the TIN port | a 3.9 um by 4.14 um MIM with its bottom plate on the amplifier's VDD bus and its top plate dropped on metal4 to the TIN port, between the VSS riser on metal4 and the VPB riser on metal3 |

Signal routes between the parts are on metal3, and VSS ties on metal4. The four PIX routes from the switch pins to their bias chains run as metal2 tracks with grounded metal2 lines between them. The tracks differ in length, so each pixel's wiring capacitance in the extraction is 21.3 to 23.7 fF, beside 250 fF of photodiode. Inside the switch array every pixel's wiring is the same. The inner nets that the benches probe (n1, n2, vcore, vpb) are labelled in the top cell, as is every port.

The well diode of each switch is not part of the drawn core, because Magic extracts no p-well to deep n-well junction. It is written once per pixel at the wiring level, in `spice/borlume.spice`, with the drawn well's area and perimeter. Magic still counts part of that junction (2.6 to 3.0 fF a pixel) as overlap capacitance to VDD, which is kept as a small conservative excess.

`signoff/tia_core.toml` (kind analog, corners tt, ss_hot and ff_cold) checks the core with Magic's full DRC rules and the kit's KLayout deck, matches it with netgen, extracts it with capacitance only, and holds the core alone to 72 dBohm at 10 MHz with the photodiodes, the inductor, static select levels and the limiter's input pair as load (`benches/core_zt.sp`). In `signoff/borlume.toml` the core has its layout key, so every receiver bench simulates the extracted core with the other five blocks as schematics.

## Supply rejection and the band limit

The inverter trip point moves with VDD, so TIN and the 0.4 pF of pixel, well and wiring behind it must follow any supply ripple, and the charge that moves them would otherwise come through RF and read as photocurrent. Two measures act at the input. Stage 1 and the VREF replica carry 11 PMOS fingers against 16 NMOS fingers, where the other inverters carry one to one, which lowers the trip point's supply slope at TIN and its spread over the corners. A 3.9 um by 4.14 um MIM from VDD to TIN then supplies the charge, sized on the extracted core. The `psrr` testbench takes the response of OUTP - OUTN to VDD over its response to photocurrent, both from AC runs in one deck, and prints the photocurrent that 1 mV of ripple equals at 100 MHz (`psr_na_per_mv`, the project row `psrr` holds it to 4 nA/mV at every corner) and at 1, 10 and 300 MHz, with the response of OUT and VREF to VDD. `make psrr-plot` draws it against frequency at every corner (`doc/psrr.png`).

The sensitivity is set by the output noise over the whole band, not by the 1 to 500 MHz of the noise row. Stage 2 of the limiter and an NMOS output stage form a second-order low-pass section with Q of 0.72 to 0.89. A feedback pair from the outputs onto the stage-2 outputs closes a loop whose gain sets most of its frequency, so the frequency follows the MOS corner (about 650 MHz at tt, 400 MHz at ss_hot, 1.05 GHz at ff_cold). The section slows where the noise is highest and stays fast at ff with high resistors and capacitors, 1.98 V and 125 C, a crossed corner where the TIA is slowest. RF is 8.1 kohm, so that the chain keeps 350 MHz there. The limiter alone has 446 to 1061 MHz. The model prints its noise bandwidth beside its 3 dB bandwidth, and the transistor chain's whole-band noise beside its own. The design notes give the attempts and the model sweep (`doc/model_sweep.rst`) the levers.

The output is valid from VDD = 1.62 V. Below about 1.35 V at ss_cold, and about 1.15 V at tt, ss_hot and ff_cold, the TIA loop is unstable and OUT rings during the supply ramp (ff_hot stays stable down to 1.1 V). The project row `tia_phase_margin_low_supply` holds the loop margin at 1.5 V to 45 degrees for each pixel at every corner.

## Model

`borlume/model.py` is the receiver's model, on numpy, scipy and python-control. It writes the TIA as node equations: the pixel node (photodiode, well diode, switch and wiring capacitance, pixel bias), the series switch, SUM, the inductor with its Q = 8 loss, the core's gain with its poles and its input admittance, and RF with CF. The limiter with its offset loop follows as a fitted transfer with its high-pass corner. Each noise source is referred to the input, and the core's input noise acts on the whole admittance at TIN. The eye's half opening comes from the model's own pulse response over the PRBS-7 pattern, and the sensitivity is the smallest photocurrent whose Q, with the offset at its 20 mV limit, gives a BER of 1e-12.

The `model` testbench in `signoff/borlume.toml` is a command. At each corner it runs three decks on the netlist that signoff hands it, with the core extracted: `benches/model_core.sp` (the receiver with the TIA loop opened at TIN, a 1 uA current between PIX0 and SUM, the pixel and SUM nodes driven, and the core's input noise), `benches/model_limiter.sp` (limiter, offset loop and bias alone, with the top level's route loads) and `benches/model_chain.sp` (the transistor chain's AC, its `.noise` from 1 to 500 MHz with per-device totals, and its output noise from 1 MHz to 25 GHz). The model reads port and net quantities only, because the extracted core is flat and renumbered. It prints `sens_ua_pp` and `bw_err_pct`, every parameter it took, its bandwidth with the inductor shorted, its noise bandwidth beside its 3 dB bandwidth (`model_noise_bw_mhz`, the integral of the squared response from 1 MHz to 20 GHz against its square at 10 MHz, and `chain_noise_bw_mhz` for the chain), its noise against the chain's, the chain's output noise over the same band referred to the input through the chain's transimpedance at 10 MHz (`chain_noise_ua_rms`, beside the model's `model_noise_ua_rms`, which is the figure that sets the sensitivity), its own noise split, and the chain's noise split by device groups (`borlume/noise_split.py`, which integrates ngspice's per-device spectra itself and groups them by block, device type and the nets that each device reaches, with fingers summed). Nothing is shared with other testbenches or cached.

`make model-sweep` runs the model at every locked and crossed corner, sweeps the sensitivity levers (a filter after the limiter with the corner dependence of its circuit, the limiter's bandwidth and gain, RF, CF and the input capacitance, each also with 40 fF more at TIN) and the inductor, RF and CF, and writes `doc/model_sweep.rst`. It reruns in one command on whatever core the tree holds. `make plots` draws `doc/chain_ac.png`, `doc/input_noise.png` and `doc/ber.png` from a model run at every corner.

## Datasheet

`doc/datasheet.rst` is the receiver's reference manual: description, pins, operating conditions, the electrical table, figures at each corner, sensitivity and noise by source, the inductor's role and range, and the test-mode procedure with its limits. `make datasheet` generates its two tables (`doc/datasheet_table.rst` by `borlume/datasheet.py` from the sign-off runs' `spec/values.csv`, and `doc/datasheet_figures.rst` by `borlume/datasheet_figures.py` from the run folders). The generator takes each row's source from the configuration: rows whose testbench holds the drawn core are "extracted core" with the undrawn blocks named, `model.*` rows are "model".

## Results

Every figure below was made by `make check` (what `.ci/run` calls) at commit 843a2b5, which took 13.3 minutes on 8 cores and ended in SIGNOFF PASS for both `signoff/borlume.toml` and `signoff/tia_core.toml`. `.ci/run` in a fresh clone at commit bb853aa, with an empty HOME, took 12.2 minutes, passed its 134 tests, ended in SIGNOFF PASS on both configurations and gave the same values. Every receiver bench holds the extracted TIA core (Magic, capacitance only) with the select decoder, limiter, offset loop, bias and test injector as schematics with estimated wire loads. signoff's own table calls these rows "met on the schematic" because some block in the bench is undrawn. zt, bw and noise, which the specification takes from the extracted core, come from the extracted core, and sensitivity and model_bandwidth come from the model fed by those same netlists. The value is the worst over the corners, pixels or samples that the row covers.

The schematic column was made by `signoff sim signoff/borlume.toml` on every bench with `--schematic`: at commit 46a9dc7 for the benches whose netlists have not changed since, and at 843a2b5 for noise and model.

| row | limit | extracted core | where | schematic | where | unit |
|---|---|---|---|---|---|---|
| zt | at least 72 | 76.933 | ff_cold | 76.927 | ff_cold | dBohm |
| bw | at least 350 | 507.22 | ff_hot | 546.65 | ff_hot | MHz |
| noise | at most 170 | 88.43 | ss_hot | 80.925 | ss_hot | nA rms |
| offset | at least -20, at most 20 | 9.698 | tt, 3sigma of 50 samples | 8.0204 | tt, 3sigma of 50 samples | mV |
| test_current | at least 9.2, at most 10.8 | 9.8401 | ss_cold | 9.8451 | ss_cold | uA |
| power | at most 15 | 10.258 | tt | 10.258 | tt | mW |
| sensitivity | at most 3 | 2.4213 | ss_hot | 2.391 | ss_hot | uA pp |
| isolation | at least 40 | 43.678 | ss_hot sel=3 | 46.292 | ss_hot sel=0 | dB |
| test_leakage | at most 10 | 0.056647 | ff_hot | 0.05666 | ff_hot | nA |
| tia_phase_margin | at least 45 | 66.769 | ss_cold sel=0 | 73.048 | ss_cold sel=0 | deg |
| offset_loop_phase_margin | at least 45 | 90.701 | ss_cold | 90.705 | ss_cold | deg |
| startup | at most 2 | 0.96218 | ss_hot | 0.96297 | ss_hot | us |
| eye_height_typical | at least 100 | 446.27 | tt | 446.31 | tt | mV |
| eye_width_typical | at least 0.7 | 0.988 | tt | 0.989 | tt | UI |
| eye_height | at least 50 | 242.06 | ff_hot | 244.64 | ff_hot | mV |
| eye_width | at least 0.6 | 0.9804 | ss_hot | 0.9823 | ss_hot | UI |
| eye_height_mismatch | at least 50 | 408.66 | tt sample 3 | 427.46 | tt sample 7 | mV |
| model_bandwidth | at most 10 | 3.8834 | ff_hot | 3.7151 | ss_hot | % |
| bw_stretch (stretch) | at least 450 | 657.32 | tt | 694.24 | tt | MHz |
| sensitivity_stretch (stretch) | at most 2 | 2.4213, missed | ss_hot | 2.391, missed | ss_hot | uA pp |
| test_current_each_pixel | at least 9.2, at most 10.8 | 9.8401 | ss_cold sel=0 | 9.8451 | ss_cold sel=0 | uA |
| test_current_mismatch | at least 9.2, at most 10.8 | 9.721 | tt, 3sigma of 50 samples | 9.7329 | tt, 3sigma of 50 samples | uA |
| tia_phase_margin_inductor | at least 45 | 66.447 | ss_cold lval=7n sel=0 | 72.63 | ss_cold lval=7n sel=0 | deg |
| test_mode_toggle | at least 100 | 803.68 | ff_hot sel=0 | 808.88 | ff_hot sel=0 | mV |

The core alone (`signoff/tia_core.toml`, row core_zt, extracted) gives 78.63 dBohm at tt, 80.23 at ss_hot and 76.93 at ff_cold.

The row tia_phase_margin_low_supply, newer than that run, was run on its own with `signoff sim signoff/borlume.toml tia_loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` at commit 28f2952, with the extracted core. It holds at every corner with 57.02 degrees at worst (ss_cold, PIX0 selected). Every pixel has one 0 dB crossing, and PIX0 is the worst pixel at every corner, within 0.3 degrees of the others.

| corner | margin at 1.5 V, worst pixel, deg | over the four pixels, deg | crossing, MHz |
|---|---|---|---|
| tt | 75.38 | 75.38 to 75.62 | 496 |
| ss_hot | 71.85 | 71.85 to 72.11 | 450 |
| ss_cold | 57.02 | 57.02 to 57.27 | 501 |
| ff_cold | 82.14 | 82.14 to 82.32 | 502 |
| ff_hot | 85.07 | 85.07 to 85.24 | 415 |

The model, from the same run, at each corner:

| corner | sensitivity, uA pp | model bandwidth, MHz | transistor bandwidth, MHz | error, % | model noise, nA | transistor noise, nA |
|---|---|---|---|---|---|---|
| tt | 2.064 | 682.8 | 658.4 | 3.70 | 61.2 | 60.5 |
| ss_hot | 2.421 | 570.3 | 549.2 | 3.84 | 89.8 | 88.4 |
| ss_cold | 2.233 | 775.5 | 764.9 | 1.39 | 66.0 | 64.8 |
| ff_cold | 1.755 | 646.8 | 623.7 | 3.70 | 47.7 | 47.4 |
| ff_hot | 2.364 | 527.9 | 508.2 | 3.88 | 71.2 | 70.9 |

The stretch sensitivity of 2 uA pp is met only at ff_cold. At ss_hot the input noise splits, in the transistor chain's own `.noise`, into stage-1 NMOS 31.8 %, selected series switch 18.8 %, RF 13.5 %, stage-1 NMOS load 9.9 %, the offset loop's pair 6.1 % and stage-2 NMOS 5.7 %. The model's bandwidth with the inductor shorted (667, 568, 781, 622, 515 MHz at tt, ss_hot, ss_cold, ff_cold, ff_hot) moves against 10 nH as the chain's does.

Extraction moves the figures as follows. Bandwidth falls by 5 to 7 % and the TIA loop loses up to 6 degrees at ss_cold, because the core's wiring loads TIN, n1, n2 and OUT. Noise rises by 9 % at ss_hot, because the extra capacitance at the input raises the amplifier's noise on it. The noise bench integrates from 1 to 500 MHz over 500 linear points; its earlier decade sweep stopped at 478.6 MHz and read 84.15 nA. Isolation falls by 2.6 dB through the pixel and VPB wiring that remains after the shields. The transimpedance at 10 MHz does not move. The offset row's sample set differs, because every finger of the extracted core draws its own mismatch, and a 3 sigma estimate from 50 samples spreads by about 10 %. The eye heights stay close, because the limiter sets the swing.

The plan's budgets, printed beside the rows by the same run and judged by none, are below. The limiter's gain at ss_hot and ff_hot and its bandwidth at ss_hot miss the plan and stand in `signoff/pending`.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot | plan |
|---|---|---|---|---|---|---|
| chain transimpedance, dBohm (chain_ac) | 103.7 | 101.9 | 105.8 | 103.0 | 98.2 | at least 96 |
| chain bandwidth, MHz (chain_ac) | 657 | 548 | 764 | 623 | 507 | |
| chain bandwidth with the inductor shorted, MHz (chain_ac) | 641 | 545 | 769 | 599 | 495 | |
| limiter gain, dB (chain_ac) | 25.1 | 21.7 | 26.3 | 26.0 | 20.6 | at least 23 |
| limiter bandwidth, MHz (chain_ac) | 1295 | 1069 | 1247 | 1563 | 1377 | at least 1200 |
| stage-1 tail headroom, mV (chain_ac) | 479 | 381 | 177 | 624 | 824 | at least 150 at ss_cold |
| chain peaking above 10 MHz, dB (chain_ac) | 0 | 0 | 0 | 0 | 0 | |
| switch on-resistance, ohm (isolation) | 214 | 501 | 440 | 113 | 181 | at most 500 |
| isolation with 20 uA on unselected pixels, dB (isolation) | 46.9 | 45.2 | 46.7 | 48.0 | 47.9 | at least 40 |
| offset-loop DC gain (offset_loop) | 35.2 | 23.7 | 47.1 | 38.0 | 20.3 | at least 20 |
| offset-loop high-pass corner, kHz (offset_loop) | 165 | 85 | 185 | 233 | 114 | 50 to 250 |
| TIA loop 0 dB crossings (tia_loop, every pixel) | 1 | 1 | 1 | 1 | 1 | |
| injector common-node step, mV (test_current) | 1.7 | 5.7 | 5.2 | 2.5 | 0.1 | |
| ready time, us (startup) | 0.49 | 0 | 1.14 | 0.0006 | 0 | |

The switch on-resistance, measured as the drop across the selected switch at 10 MHz, reads 501 ohm at ss_hot on the extracted core against the plan's 500 ohm, and stands in `signoff/pending`. The schematic gives 490 ohm, and 493 ohm with the switch written as two single-finger devices as the extraction lists it. The rest of the difference was not traced. The isolation, bandwidth and noise rows that this budget serves are met. With the inductor shorted the chain's bandwidth changes by -0.7 to +3.9 %, so at 10 nH the inductor barely acts, as found in review R17 and explained in the datasheet. Supply current with PWDN high is 0.38 uA at tt (power bench). The specification bounds power at tt only, and the plan's 10 uA of power-down current is also a tt figure. A ready time of 0 means that OUTP - OUTN never left its 5 mV band after the ramp or the release. The eye at tt is shown in `doc/eye_tt.png`, made by `make eye` from the extracted core.

### Crossed corners

`make crossed` runs every receiver testbench once, outside CI, at six corners that cross the locked ones (`corners/crossed.toml`, which adds them to `signoff/borlume.toml`): fast and hot at the low supply, slow and cold at the high supply, and slow transistors with low passives or fast transistors with high passives at both temperatures. The same commands, run at commit 1072acf before the target was written, with the extracted core and without mismatch samples, gave:

| figure (bench) | ff, 1.62 V, 125 C, low R and C | ss, 1.98 V, -40 C, high | ss, 1.62 V, 125 C, low | ss, 1.62 V, -40 C, low | ff, 1.98 V, -40 C, high | ff, 1.98 V, 125 C, high | limit |
|---|---|---|---|---|---|---|---|
| zt, dBohm (tia_ac) | 77.6 | 79.5 | 77.7 | 77.0 | 79.4 | 80.1 | at least 72 |
| bw, MHz (chain_ac) | 495 | 912 | 648 | 847 | 504 | 379 | at least 350 |
| noise, nA rms (noise) | 80.5 | 48.6 | 93.0 | 68.6 | 43.4 | 69.9 | at most 170 |
| TIA loop margin, deg, worst over pixels and 7 to 13 nH (tia_loop) | 85.6 | 81.1 | 65.7 | 56.8 | 92.4 | 91.9 | at least 45 |
| offset loop margin, deg (offset_loop) | 93.5 | 90.4 | 92.8 | 91.3 | 90.8 | 93.6 | at least 45 |
| start-up, us (startup) | 0.60 | 0.82 | 0.55 | 0.45 | 0.89 | 1.02 | at most 2 |
| test current, uA, every pixel (test_current) | 9.88 | 9.94 | 9.86 | 9.84 | 9.93 | 9.93 | 9.2 to 10.8 |
| test-mode output step, mV (test_toggle) | 581 | 1588 | 687 | 867 | 1445 | 795 | at least 100 |
| injector leakage, nA (test_leak) | 0.056 | 0.003 | 0.057 | 0.003 | 0.003 | 0.057 | at most 10 |
| isolation, dB, worst pixel (isolation) | 47.3 | 46.9 | 43.4 | 44.5 | 49.4 | 49.1 | at least 40 |
| eye height, mV, at 3 uA pp (eye) | 175 | 780 | 229 | 315 | 635 | 199 | at least 50 |
| eye width, UI (eye) | 0.977 | 0.990 | 0.982 | 0.985 | 0.990 | 0.975 | at least 0.6 |
| sensitivity, uA pp (model) | 2.73 | 1.91 | 3.15 | 2.76 | 1.47 | 2.28 | at most 3 |
| model bandwidth error, % (model) | 4.2 | 2.0 | 4.4 | 1.3 | 5.3 | 3.7 | at most 10 |
| power, mW (power) | 9.6 | 10.9 | 6.7 | 5.3 | 16.8 | 17.6 | at most 15, at tt only |

Every block works at every crossing, and every row holds but sensitivity at ss with low passives, 1.62 V and 125 C, which reads 3.15 uA pp. There RF is 8.3 kohm and the limiter gives 20.1 dB, so the chain has 97.8 dBohm and 677 MHz. The offset limit then refers to 0.26 uA at the input and the noise to 0.185 uA rms. The model recovers the limit with 3 dB more limiter gain or with 1.5 times less limiter bandwidth, but the chain's bandwidth already falls to 379 MHz at ff with high passives, so neither move is free. The case stands in `signoff/pending` (crossed_sensitivity). The limiter's gain, 16.1 dB at ff with high passives and 125 C, also falls further below the plan's budget than at the locked corners.

The receiver has no logic, so it has no logic testbench and no OpenROAD flow, and nothing stands pending for them.

## Planted faults

| fault | configuration | caught by |
|---|---|---|
| `tests/faults/switch_tap_off_pixel.patch`: the contacts from each switch well's body tap to its pixel are left out of the layout script, and the layout is rebuilt | `signoff/tia_core.toml` | lvs |
| `tests/faults/injector_mirror_ratio.patch`: the injector tail unit is 10 um wide in place of 8 um | `signoff/borlume.toml` | the test_current row |
| `tests/faults/offset_cap_area.patch`: the offset loop's MIM is written with 9.65 um sides in place of 96.5 um, so the loop's high-pass corner rises from about 0.16 MHz to 4 to 12 MHz and the pattern's long runs droop | `signoff/borlume.toml` | the sensitivity row (the model reads 3.34 to 3.92 uA pp over the corners) |

## Commands

On a fresh machine every target first installs the Python packages and builds the layout that it needs.

| command | what it does |
|---|---|
| `make setup` | installs the Python packages of `requirements.txt` with pip, into `python3` or the `PYTHON` given to make |
| `make layout` | builds `build/gds/tia_core.gds` from `layout/tia_core.py` |
| `make layout-picture` | draws `doc/tia_core_layout.png` from the built GDS |
| `make eye` | runs the whole receiver with the extracted core at tt on two PRBS-7 periods at 3 uA pp and writes `doc/eye_tt.png` |
| `make model-sweep` | runs the model at every locked and crossed corner and sweeps the sensitivity levers, the inductor, RF and CF into `doc/model_sweep.rst` (outside CI) |
| `make plots` | runs the model at every corner and draws the datasheet's chain, noise and BER plots |
| `make datasheet` | after `make check`, generates the datasheet's tables from its runs and a power run at every corner |
| `make psrr-plot` | runs the psrr bench at every corner and draws `doc/psrr.png`, the photocurrent that 1 mV of VDD ripple equals from 1 MHz to 1 GHz (outside CI) |
| `make crossed` | runs every testbench once at the six crossed corners of `corners/crossed.toml` (outside CI) |
| `make check` | what CI runs: installs the Python packages, builds the layout, runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

While designing, one bench runs at one corner with `signoff sim signoff/borlume.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and the receiver is not signed off while it does. Python 3.11 with numpy, scipy, python-control, matplotlib, pytest and klayout runs the layout script, the measurements and the tests. `requirements.txt` pins them, and `make setup` installs them. The signoff benches call `python3` from the path, so `PYTHON` must name that same interpreter. Magic and netgen, which signoff runs for DRC, LVS and extraction, are part of this machine's tools.
