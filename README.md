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

Every block is a hand-written SPICE subcircuit under `spice/`, and `spice/borlume.spice` wires them together. The testbenches are plain ngspice decks under `benches/`, built around the fixtures of `benches/harness.spice` (photodiode models, the external inductor with Q = 8 at 500 MHz, the next-stage slicer load, TDATA through 50 ohm, static pins through 1 kohm, IREF as a 50 uA source).

| block | file | contents |
|---|---|---|
| TIA core | `spice/tia_core.spice` | series and shunt pixel switches in deep n-well with their well diodes, pixel bias resistors, three-stage inverter amplifier, RF and CF, VREF and VPB replicas, power-down footer |
| select decoder | `spice/sel_decoder.spice` | static 2:4 decoder with true and complement outputs |
| limiter | `spice/limiter.spice` | LVT PMOS first stage, NMOS second stage, resistor loads, neutralization |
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

## Results

Every figure below was made by `make check` (`signoff run signoff/borlume.toml`) in a clean clone at commit 044ee62, on the schematic netlists with estimated wire loads. Nothing is drawn or extracted yet, and the model bench is not built, so the rows that the specification takes from the extracted core (zt, bw, noise) are met on the schematic only, and the two model rows are not measured. The value is the worst over the corners, pixels or samples that the row covers, and the corner column says where it fell.

| row | limit | value | unit | where | netlist | made by |
|---|---|---|---|---|---|---|
| zt | at least 72 | 73.481 | dBohm | ff_cold | schematic | `make check` |
| bw | at least 350 | 584.41 | MHz | ss_hot | schematic | `make check` |
| noise | at most 170 | 90.352 | nA rms | ss_hot | schematic | `make check` |
| offset | at least -20, at most 20 | -8.8757 | mV | tt, 3sigma of 50 samples | schematic | `make check` |
| test_current | at least 9.2, at most 10.8 | 9.8723 | uA | ss_cold | schematic | `make check` |
| power | at most 15 | 10.258 | mW | tt | schematic | `make check` |
| sensitivity | at most 3 | - | uA pp | - | not measured, model bench not built | - |
| isolation | at least 40 | 46.41 | dB | ss_hot sel=0 | schematic | `make check` |
| test_leakage | at most 10 | 0.05666 | nA | ff_hot | schematic | `make check` |
| tia_phase_margin | at least 45 | 76.213 | deg | ss_cold sel=0 | schematic | `make check` |
| offset_loop_phase_margin | at least 45 | 90.705 | deg | ss_cold | schematic | `make check` |
| startup | at most 2 | 0.96485 | us | ss_hot | schematic | `make check` |
| eye_height_typical | at least 100 | 300.24 | mV | tt | schematic | `make check` |
| eye_width_typical | at least 0.7 | 0.9912 | UI | tt | schematic | `make check` |
| eye_height | at least 50 | 163.91 | mV | ff_hot | schematic | `make check` |
| eye_width | at least 0.6 | 0.9855 | UI | ss_hot | schematic | `make check` |
| eye_height_mismatch | at least 50 | 282.03 | mV | tt sample 2 | schematic | `make check` |
| model_bandwidth | at most 10 | - | % | - | not measured, model bench not built | - |
| bw_stretch (stretch) | at least 450 | 772.88 | MHz | tt | schematic | `make check` |
| sensitivity_stretch (stretch) | at most 2 | - | uA pp | - | not measured, model bench not built | - |
| test_current_each_pixel | at least 9.2, at most 10.8 | 9.8723 | uA | ss_cold sel=0 | schematic | `make check` |
| test_current_mismatch | at least 9.2, at most 10.8 | 9.7202 | uA | tt, 3sigma of 50 samples | schematic | `make check` |
| test_mode_toggle | at least 100 | 556.5 | mV | ff_hot sel=0 | schematic | `make check` |

The plan's budgets, printed beside the rows by the same run and judged by none, are below. The limiter's gain at ss_hot and ff_hot, its bandwidth at ss_hot and the chain transimpedance at ff_hot miss the plan and stand in `signoff/pending`.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot | plan |
|---|---|---|---|---|---|---|
| chain transimpedance, dBohm (chain_ac) | 100.2 | 98.3 | 102.4 | 99.5 | 94.8 | at least 96 |
| limiter gain, dB (chain_ac) | 25.1 | 21.6 | 26.4 | 26.0 | 20.6 | at least 23 |
| limiter bandwidth, MHz (chain_ac) | 1295 | 1074 | 1250 | 1560 | 1370 | at least 1200 |
| stage-1 tail headroom, mV (chain_ac) | 479 | 384 | 180 | 621 | 821 | at least 150 at ss_cold |
| chain peaking above 10 MHz, dB (chain_ac) | 0 | 0 | 0 | 0 | 0 | |
| switch on-resistance, ohm (isolation) | 214 | 491 | 423 | 114 | 183 | at most 500 |
| isolation with 20 uA on unselected pixels, dB (isolation) | 49.9 | 48.0 | 49.4 | 51.4 | 51.7 | at least 40 |
| offset-loop DC gain (offset_loop) | 35.2 | 23.5 | 47.0 | 38.0 | 20.4 | at least 20 |
| offset-loop high-pass corner, kHz (offset_loop) | 165 | 84 | 184 | 233 | 115 | 50 to 250 |
| TIA loop 0 dB crossings (tia_loop, every pixel) | 1 | 1 | 1 | 3 | 1 | |
| injector common-node step, mV (test_current) | 4.0 | 5.3 | 5.4 | 4.1 | 6.4 | |

Supply current with PWDN high is 0.38 uA at tt (power bench). At ff_hot, `signoff sim signoff/borlume.toml power --corner ff_hot` reads 17.7 mW and 22 uA with PWDN high, most of the latter through the limiter's 240 um LVT bias switch. The specification bounds power at tt only, and the plan's 10 uA of power-down current is also a tt figure. The eye at tt is shown in `doc/eye_tt.png`, made by `make eye` from the schematic.

## Commands

On a fresh machine:

| command | what it does |
|---|---|
| `make eye` | runs the whole receiver at tt on two PRBS-7 periods at 3 uA pp and writes `doc/eye_tt.png` |
| `make check` | what CI runs: the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

While designing, one bench runs at one corner with `signoff sim signoff/borlume.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and the receiver is not signed off while it does. Python 3.11 with numpy, scipy, python-control, matplotlib and pytest runs the measurements and tests, and `.ci/run` installs them.
