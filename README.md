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

RESULTS

## Commands

On a fresh machine:

| command | what it does |
|---|---|
| `make eye` | runs the whole receiver at tt on two PRBS-7 periods at 3 uA pp and writes `doc/eye_tt.png` |
| `make check` | what CI runs: the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

While designing, one bench runs at one corner with `signoff sim signoff/borlume.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and the receiver is not signed off while it does. Python 3.11 with numpy, scipy, python-control, matplotlib and pytest runs the measurements and tests, and `.ci/run` installs them.
