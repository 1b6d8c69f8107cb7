# Borlume

Borlume is the analog front end of one channel of an imaging optical-wireless receiver on SKY130. Four photodiode pixels share one transimpedance amplifier through a 4:1 deep-n-well switch array. A shunt-feedback inverter TIA with series-inductor peaking drives a two-stage limiter, whose offset-cancellation loop nulls the output at the data's mean. Bias comes from mirrors off a 50 uA reference, and a 10 uA test injector lets a production tester drive the selected pixel's path without light. The target is a BER of 1e-12 at 500 Mb/s from 3 uA peak-to-peak, at 1.62 to 1.98 V and -40 to 125 C.

```
 PIX0..3 --+-- RB -- VPB               shunt to VPB while unselected
           |
         Sw0..3 <-- G0..3, G0..3 bar -- sel_decoder <-- SEL1:0, PWDN
           |
          SUM ---- L (external) ---- TIN ---- TIA core ---- OUT ----> limiter stage 1 (+)
           ^                          ^            |        VREF ---> limiter stage 1 (-)
           |                          +--- RF || CF           limiter stage 2 ---> OUTP, OUTN
 test_injector --> selected PIX                               offset_loop: OUTP, OUTN -> stage-1 outputs
   ^ TDATA, TEST_EN, SEL1:0          bias <-- IREF 50 uA: limiter, offset loop, injector tail
```

Every block is a hand-written SPICE subcircuit under `spice/`, and `spice/borlume.spice` wires them together. The testbenches are plain ngspice decks under `benches/`, around the fixtures of `benches/harness.spice`.

## Results

RESULTS_TABLE

## Commands

On a fresh machine:

| command | what it does |
|---|---|
| `make eye` | runs the whole receiver at tt on two PRBS-7 periods at 3 uA pp and writes `doc/eye_tt.png` |
| `make check` | what CI runs: the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Python 3.11 with numpy, scipy, python-control, matplotlib and pytest runs the measurements and tests (`.ci/run` installs them). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.
