# Borlume

Borlume is the analog front end of one channel of an imaging optical-wireless receiver on SKY130. Four photodiode pixels share one transimpedance amplifier through a 4:1 deep-n-well switch array. A shunt-feedback inverter TIA with series-inductor peaking drives a two-stage limiter, whose offset-cancellation loop nulls the output at the data's mean. A steady-light canceller supplies the selected pixel's steady photocurrent at the TIA input and reports one tenth of it on IMON. Bias comes from mirrors off a 50 uA reference, and a 10 uA test injector lets a production tester drive the selected pixel's path without light. The target is a BER of 1e-12 at 500 Mb/s from 3 uA peak-to-peak, at 1.62 to 1.98 V and -40 to 125 C.

```
 PIX0..3 --+-- RB -- VPB                 shunt to VPB while unselected
           |
         Sw0..3 <-- G0..3, G0..3 bar -- sel_decoder <-- SEL1:0, PWDN
           |
          SUM ---- L 10 nH (off chip) ---- TIN ---- TIA core ---- OUT ---> limiter stage 1 (+)
           |                               ^           |          VREF --> limiter stage 1 (-)
           |                               +-- RF || CF              limiter stage 2 --> OUTP, OUTN
 test_injector --> selected PIX                         offset_loop: OUTP, OUTN --> stage-1 outputs
   ^ TDATA, TEST_EN, SEL1:0            bias <-- IREF 50 uA: limiter, offset loop, injector tail, dc_cancel
                                       dc_cancel: OUT, VREF --> integrator --> regulated source --> TIN
                                                                                copy / 10 --------> IMON
```

Every block is a hand-written SPICE subcircuit under `spice/`, and `spice/borlume.spice` wires them together and carries the four switch-well diodes. The testbenches are plain ngspice decks under `benches/`, built around the fixtures of `benches/harness.spice` (photodiode models, the external inductor with Q = 8 at 500 MHz, the next-stage slicer load, TDATA through 50 ohm, static pins through 1 kohm, IREF as a 50 uA source).

| block | file | contents |
|---|---|---|
| TIA core | `spice/tia_core.spice`, drawn by `layout/tia_core.py` | series and shunt pixel switches in deep n-well, pixel bias resistors, three-stage inverter amplifier with a PMOS-light first stage, a MIM from VDD to TIN for supply rejection, RF and CF, VREF replica, VPB regulator, decoupling MIMs, power-down footer |
| select decoder | `spice/sel_decoder.spice` | static 2:4 decoder with true and complement outputs |
| limiter | `spice/limiter.spice`, drawn by `layout/limiter.py` | LVT PMOS first stage, NMOS second stage, resistor loads, neutralization, an NMOS output stage that forms with stage 2 a second-order section limiting the band |
| offset loop | `spice/offset_loop.spice`, drawn by `layout/offset_loop.py` | 2 Mohm sense resistors, one floating 12.3 pF MIM, LVT NMOS transconductor with its gates at the output common mode into the stage-1 outputs |
| bias | `spice/bias.spice` | mirrors off IREF for the limiter, the offset loop, the steady-light canceller and the 10 uA injector tail |
| steady-light canceller | `spice/dc_cancel.spice`, drawn by `layout/dc_cancel.py` | integrator OTA comparing OUT with VREF onto a MIM returned to VDD, a regulated PMOS source with resistor degeneration into TIN, a one-tenth copy to IMON, and a hold that keeps both sources off at power-down and until the bias current flows |
| test injector | `spice/test_injector.spice` | TDATA buffer, NMOS pair, VDUMP replica, its own select decode that steers the current onto the selected pixel |

## Ports

| port | direction | description |
|---|---|---|
| PIX0..PIX3 | input | photodiode cathodes |
| SUM, TIN | output, input | switch common node and TIA input, joined by the external inductor |
| IMON | output | one tenth of the selected pixel's steady photocurrent, for a 20 kohm ADC input (0.2 V at 100 uA) |
| OUTP, OUTN | output | limiter outputs |
| TDATA | input | test data, CMOS levels |
| TEST_EN | input | static, high enables the injector |
| SEL1, SEL0 | input | static pixel select |
| PWDN | input | static, high powers the receiver down |
| IREF | input | 50 uA reference current into the pin |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Layout

The device drawings (MOS with fingers, res_high_po strips with their heads, MIMs, taps and guard rings, vias, labels and the layer table) are in `layout/devices.py`, which every block's script imports. The TIA core is drawn by `layout/tia_core.py`, one klayout.db script that places and wires those devices by hand. `make layout` writes `build/gds/tia_core.gds`, which is never committed. The core measures 124 um by 84 um (10447 um2 of bounding box, as signoff reports it) and is shown in `doc/tia_core_layout.png`, made by `make layout-picture` from the built GDS.

| part | placement | notes |
|---|---|---|
| switch array | lower left, under the amplifier | one deep n-well at VDD with four identical isolated p-wells in a row (3.29 um by 6.84 um each, 22.50 um2 and 20.26 um), n-well ring to VDD, p+ guard ring to VSS. Each p-well holds its series switch (two fingers sharing the SUM diffusion), its shunt switch (two 6 um fingers sharing the VPB diffusion, the outer pixel strip joined on metal2) and a body tap to its pixel. The SUM strap is flanked by grounded li and metal1, and the VPB bus runs below the wells behind a grounded metal2 line. |
| amplifier | middle | NMOS row under a PMOS row in one n-well. From left to right the power-down inverter, the VPB regulator (sink and input pair below, its loads and pass device above, with the nets between the rows on metal1 risers in the gaps), the VREF replica, then gain stage and load for stages 1 to 3. The VREF replica and stage 1 are identical columns of 16 NMOS and 11 PMOS fingers with the same orientation. The 40-finger footer sits centred under the rows, on a metal1 and metal2 VCORE bus. |
| resistors | right | four bias chains of five 0.35 um by 25 um res_high_po strips, joined in li, and RF as one 1.41 um by 34 um strip, in one p+ guard ring. CF (1 um MIM) sits beside the ring at RF's FB end. |
| capacitors | top, mirrored | VPB (32 um), VREF (22 um) and VCORE (30 um) MIMs on one VSS bottom plate, top plates facing the amplifier. |
| regulator capacitor | under the amplifier, right of the switch array | a 32 um by 8 um MIM from the regulator's pass gate (top plate, on metal4 over the footer) to VDD (bottom plate, on metal3 from the switch array's VDD riser) |
| supply coupling | top left, above the TIN port | a 3.9 um by 4.23 um MIM with its bottom plate on the amplifier's VDD bus and its top plate dropped on metal4 to the TIN port, between the VSS riser on metal4 and the VPB riser on metal3 |

Signal routes between the parts are on metal3, and VSS ties on metal4. The four PIX routes from the switch pins to their bias chains run as metal2 tracks with grounded metal2 lines between them. The tracks differ in length, so each pixel's wiring capacitance in the extraction is 21.3 to 23.7 fF, beside 250 fF of photodiode. Inside the switch array every pixel's wiring is the same. The inner nets that the benches probe (n1, n2, vcore, vpb) are labelled in the top cell, as is every port.

The well diode of each switch is not part of the drawn core, because Magic extracts no p-well to deep n-well junction. It is written once per pixel at the wiring level, in `spice/borlume.spice`, with the drawn well's area and perimeter. Magic still counts part of that junction (3.2 to 3.5 fF a pixel) as overlap capacitance to VDD, which is kept as a small conservative excess.

`signoff/tia_core.toml` (kind analog, corners tt, ss_hot and ff_cold) checks the core with Magic's full DRC rules and the kit's KLayout deck, matches it with netgen, extracts it with capacitance only, and holds the core alone to 72 dBohm at 10 MHz with the photodiodes, the inductor, static select levels and the limiter's input pair as load (`benches/core_zt.sp`). In `signoff/borlume.toml` the core alone has its layout key, so every receiver bench simulates the extracted core. The limiter, the offset loop and the canceller are drawn and sign off alone, but the receiver's testbenches still simulate their schematics, because with their extracted netlists CI took 170 CPU minutes (offset loop) and 312 CPU minutes (all three) against its 150 (section Results, and `receiver_drawn_blocks` in `signoff/pending`). The select decoder, bias and test injector are not drawn.

The steady-light canceller is drawn by `layout/dc_cancel.py` and measures 140 um by 297 um (41634 um2 of bounding box), shown in `doc/dc_cancel_layout.png`. Every device sits in a row inside a tap ring of its own group, and each PMOS group has its own n-well. Source and drain strips rise on metal1 to metal2 tracks in the channel above their row, and gates fall to tracks in the channel below. A net that reaches more than one channel joins on a metal3 column along the left edge, and the MIMs, right of the columns, reach theirs on metal4. Every port and the probed nets vint, vs and gate are labelled in the top cell.

| part | placement | notes |
|---|---|---|
| resistor field | top | every resistor of the block in one p+ guard ring, each folded into strips of equal length joined in li: the input filter (two 50 um strips each), xrd1 and xrd2 (ten strips of 54 and of 55 um), the six mirror resistors (fifteen 54 um strips each, the VSS end tied to the ring in li), all 0.35 um wide, and the eleven Rs units (two 1.41 um by 63 um strips each) with the copy's unit sixth of eleven |
| integrator MIM | over the resistor field | 64 um by 64 um, bottom plate on VDD |
| cascode and hold NMOS | under the field | the cascode xn2c, its bias diodes, the tail reference xnt and the hold's NMOS devices in one row |
| integrator mirrors | next row down | the six 4/10 units in the order 1a, 2a, 1o, 2o, 1b, 2b, so each output unit sits between its mirror's diodes |
| OTA pair | under the mirrors | xm1 in two halves of two 10 um fingers, each in an n-well on s1, either side of xm2 (four fingers) in its n-well on s2. Every well has a dummy finger at each end with all its terminals on the well, which LVS drops. |
| bias and hold PMOS | under the pair | the bias PMOS devices, the OTA tail, xpm, xpo and the hold's PMOS devices in one row |
| regulation amplifiers | middle | the PMOS loads and output devices of each amplifier in a row of their own, both amplifiers' pairs and NMOS mirrors in one row below them |
| sinks | lower middle | the eleven 8/16 sink units, the bias diode and the amplifier tails in two rows, the copy's sink among the first row's main units |
| source | bottom | the ten 3 um by 0.5 um source units in two n-wells on vs and the copy's unit between them in its own n-well on vsc |
| gate, monitor and source MIMs | over the amplifier rows | xcg, xcgc and xcs (39 um each) stacked right of the columns |

The extracted netlist carries the kit's end resistance once for every strip, where the schematic carries it once for each resistor (590 ohm for a 0.35 um strip, 255 ohm for a 1.41 um strip). A folded resistor therefore reads up to about 1 % higher. The two sides of every matched pair and every Rs unit gain the same share, so the ratios hold.

`signoff/dc_cancel.toml` (kind analog, corners tt, ss_hot and ff_cold) checks the canceller with Magic's full DRC rules and the kit's KLayout deck, matches it with netgen, extracts it with capacitance only, and holds the block alone to 1 % between ten times the IMON current and its source's current (`benches/dc_cancel_imon.sp`). The testbench sinks 10 uA from IBIAS as the bias block's unit does, holds TIN at 0.72 V through a 0 V source that reads the source's current, loads IMON with 20 kohm, and drives OUT at 0.72 V plus 8.1 kohm times the difference between 50 uA and that current, so the integrator settles with about 50 uA in the source. In the sign-off run at commit 6f451ff (extracted block) the error is 0.043 % at tt, 0.042 % at ss_hot and 0.049 % at ff_cold, with 49.71, 49.67 and 49.73 uA in the source. The extraction holds 3395 fF of wiring capacitance, 11.4 fF of it on TIN, where the schematic has none. 8.3 fF of that is to vs, from the source units' own strips and risers over their n-well.

Before the canceller got its layout key in `signoff/borlume.toml`, a scratch copy of that configuration with the key was run at commit e960c7c (extracted core and canceller, the other blocks as schematics) beside the unchanged configuration at the same commit. The table gives each figure with the drawn canceller and, in parentheses, with its schematic. The sensitivity rises by 0.2 to 0.7 % and the chain's bandwidth falls by 0.4 to 1.8 %, mostly from the 11.4 fF of wiring on TIN. Every row that these benches hold is still met, the stretch of 2 uA pp at ff_hot by 0.4 %.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sensitivity, uA pp (model) | 1.655 (1.648) | 1.660 (1.648) | 1.812 (1.801) | 1.547 (1.545) | 1.992 (1.989) |
| sensitivity on 100 uA, uA pp (model) | 2.870 (2.885) | 2.640 (2.638) | 3.032 (3.040) | 2.954 (2.983) | 3.112 (3.130) |
| chain bandwidth, MHz (model) | 538.1 (544.0) | 377.7 (379.2) | 590.9 (594.8) | 563.1 (573.6) | 459.4 (466.9) |
| IMON error at 20 uA, % (imon) | -0.98 (-0.91) | -1.30 | -0.24 | -0.91 | -1.61 (-1.42) |
| IMON error at 100 uA, % (imon) | -0.40 (-0.39) | -0.51 | -0.27 | -0.38 | -0.61 (-0.58) |
| canceller loop margin at 2 uA, deg (dc_loop) | 48.6 | 47.7 (47.1) | 56.0 | 47.7 (47.3) | 76.3 (77.4) |

Over 50 mismatch samples at tt with the drawn canceller the IMON error at 20 uA reads -14.93 % and +12.99 % at 3 sigma (sigma 4.65 %), against -14.81 % and +12.40 % (4.54 %) with its schematic, a difference within the spread that 50 samples leave. At 100 uA it reads -3.40 % and +2.60 %. With the integrator's mirror units at 4/10 (commit 6f451ff, imon bench, extracted core and canceller) the error at 20 uA reads -14.49 % and +10.05 % (sigma 4.09 %) about a mean of -2.22 %, and -3.22 % and +1.97 % at 100 uA.

The offset loop is drawn by `layout/offset_loop.py` and measures 86 um by 95 um (8207 um2 of bounding box), most of it the MIM, with both sense strings under it.

| part | placement | notes |
|---|---|---|
| NMOS | bottom left, in one p+ ring to VSS | xmf and xmd (two 10 um fingers each), the tail as 32 fingers of 10 um, then the pair as 18 fingers of 7.5 um in the order dummy, AA BB BB AA AA BB BB AA, dummy. Each drain strip serves two fingers of one side, so both sides share one centroid. The dummies have every terminal on the tail, which LVS drops. The pair's gates are strapped on metal1, fp above the row and fn below it. |
| PMOS | bottom right, in an n-well ring to VDD | xmp, then the returns as eight 10 um fingers in the order AA BB BB AA |
| buses | across the band | every source and drain strip meets its net on a metal2 bus at that net's height (VSS and VDD, tail, s1p, s1n, feed), and the ports sit at the ends of the buses |
| MIM | above the band | one 78.4 um square, with fp on its top plate, dropped on metal4 to the fp strap, and fn on its bottom plate, dropped on metal3 to the fn strap |
| sense strings | under the MIM, in their own p+ ring | 64 strips of 0.35 um by 62.43 um, the two strings interleaved strip by strip. Each string is a serpentine joined on metal1 across the other string's heads, and its ends leave at the bottom, OSP and OSN at the left, fp and fn at the right. |

Every port is labelled on metal in the top cell, and so are fp and fn, which the start-up and recovery testbenches probe. `signoff/offset_loop.toml` (kind analog, corners tt, ss_hot and ff_cold) checks the block in the same way as the core and holds it alone to a transconductance of at least 4.2 mS from the sense inputs into the stage-1 outputs, twice the limiter's stage-1 gm at ss_hot (`benches/offset_gm.sp`: 50 uA into IOS, the sense inputs at the output common mode and the stage-1 outputs held at their levels in the receiver's operating point, given per corner in the configuration). The extracted block gives 5.65 mS at tt, 4.64 mS at ss_hot and 6.68 mS at ff_cold. `signoff/borlume.toml` does not give the offset loop its layout key yet, so the receiver benches simulate its schematic, which carries the drawn fingers' junction areas and no estimated wire loads.

The limiter is drawn by `layout/limiter.py` and measures 85 um by 157 um (13283 um2 of bounding box). Its devices are unit devices in rows, each group in a tap ring of its own and each PMOS group in its own n-well, with met2 tracks in the channels between the rows, as in the canceller. A flipped group has its gates on top, so that its strips fall to the channel below it. A net on more than one track joins on a met3 column, which stands among the net's own terminals for the signal nets and the tails, and right of the signal rows for the supplies, ib1, ib2, cm1 and tail1. The positive side's signal tracks (s1p, xp, outp) lie together, two empty lanes from the negative side's.

| part | placement | notes |
|---|---|---|
| tail row | bottom | xmd1 as three units of four 25 um fingers, xmtd, the stage-2 and output-stage tail units (four 24 um fingers each) with xmb2's four units in their middle, then xmtf |
| MIMs | over the tail row | xc4b, xcxb, xcn2, xcn1, xcxa, xc4a, mirrored about the block's centre line with the bottom plates' tabs outward; every plate rises to the channel above the row, the top plates on met4 and the bottom plates on met3 |
| stage-2 row | above the MIMs, flipped | xmsa in its own n-well, then xmda, xmfa, xm4a, the stage-2 pair as eight units of two 11 um fingers in the order ABBAABBA (A is xm2a), xm4b, xmfb, xmdb, and xmsb in its own n-well |
| stage-1 row | middle, flipped | xmd2 (twenty 15 um fingers) in an n-well on cm1, the stage-1 pair as eight units of two 14.5 um fingers in the order ABBAABBA (A is xm1a) between two dummy fingers with every terminal on VDD, which LVS drops, and the resistor field with each load one strip, in the order xr4a, xr2a, xr1a, xr1b, xr2b, xr4b, then xrg |
| bias row | top, flipped | xsw (twelve 20 um fingers), then the eleven stage-1 tail units of four 20 um fingers with xmb1 sixth among them |

Every port is labelled on metal in the top cell, and so is tail1, which chain_ac probes. `signoff/limiter.toml` (kind analog, corners tt, ss_hot and ff_cold) checks the limiter in the same way as the core and holds it alone to a differential gain of at least 24 dB at 10 MHz (`benches/limiter_gain.sp`). The testbench drives both inputs in antiphase from the level of OUT and VREF in the model's operating point (0.726, 0.703 and 0.736 V, given per corner in the configuration), sinks 50 uA from ib1 and sources 50 uA into ib2 as the bias block does, loads the outputs with the harness's slicer and 10 fF a side for the offset loop's sense inputs, and leaves the stage-1 outputs to the limiter with the offset loop absent. It also prints the limiter's 3 dB bandwidth, which no row holds.

| figure (limiter_gain) | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain at 10 MHz, dB, extracted | 28.71 | 26.80 | 29.42 |
| gain at 10 MHz, dB, schematic | 28.71 | 26.81 | 29.41 |
| bandwidth, MHz, extracted | 689 | 444 | 1005 |
| bandwidth, MHz, schematic | 877 | 555 | 1281 |

The extracted figures come from `signoff sim` at commit ed57707 (run `build/limd/gain_ext_final`) and the schematic's at commit aff3682 (run `build/limd/gain_sch_junctions`), where the schematic carries the junction areas and perimeters of the drawn fingers and no wiring, so the difference in bandwidth is the wiring's. The extraction holds 1714 fF of wiring capacitance.

| net | s1p | s1n | xp | xn | outp | outn | tail1 |
|---|---|---|---|---|---|---|---|
| wiring, fF | 49.8 | 54.7 | 66.3 | 70.5 | 55.0 | 58.9 | 207.8 |

About 16 fF on each output and 6 fF on xp and xn are counted twice, because Magic extracts a fringe between every MIM's plates that the MIM model already carries (design notes, MIM fringe in the extraction). Before the limiter got its layout key in `signoff/borlume.toml`, a scratch copy of it with that key (runs `build/limd/chain5_drawn` and `build/limd/model_drawn`, commit ed57707) was run beside the unchanged configuration (runs `build/limd/chain5_schem_junctions` and `build/limd/model_schem`, the limiter's schematic with the drawn fingers' junctions), both with the extracted core, canceller and offset loop. The layout's wiring narrows the chain by 8 to 14 % at tt and the slow corners, leaves it at ff_hot and widens it at ff_cold, which was not traced. The model's sensitivity improves with the narrower band. The chain keeps the bw row's 350 MHz at every corner, with 377 MHz at ss_hot.

| figure (testbench) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| chain bandwidth, MHz, drawn limiter (chain_ac) | 553.2 | 376.6 | 562.1 | 648.7 | 461.6 |
| chain bandwidth, MHz, limiter schematic (chain_ac) | 604.6 | 427.4 | 655.9 | 580.6 | 462.6 |
| limiter bandwidth in the chain, MHz, drawn limiter (chain_ac) | 634 | 410 | 593 | 922 | 629 |
| limiter bandwidth in the chain, MHz, limiter schematic (chain_ac) | 778 | 498 | 735 | 1123 | 756 |
| sensitivity, uA pp, drawn limiter (model) | 1.487 | 1.475 | 1.704 | 1.443 | 1.679 |
| sensitivity, uA pp, limiter schematic (model) | 1.683 | 1.668 | 1.966 | 1.574 | 1.867 |
| chain peaking, dB, drawn limiter (chain_ac) | 0 | 0 | 1.01 | 0 | 0 |
| chain peaking, dB, limiter schematic (chain_ac) | 0 | 0 | 0.08 | 0 | 0 |

With the drawn limiter the eye testbench gives 556 and 487 mV of height and 0.991 and 0.982 UI of width at tt and ss_hot, and 541 and 446 mV on 100 uA of steady light (run `build/limd/eye_drawn`, same scratch configuration).

## Supply rejection and the band limit

The inverter trip point moves with VDD, so TIN and the 0.4 pF of pixel, well and wiring behind it must follow any supply ripple, and the charge that moves them would otherwise come through RF and read as photocurrent. Two measures act at the input. Stage 1 and the VREF replica carry 11 PMOS fingers against 16 NMOS fingers, where the other inverters carry one to one, which lowers the trip point's supply slope at TIN and its spread over the corners. A 3.9 um by 4.23 um MIM from VDD to TIN then supplies the charge, sized on the extracted core and canceller. The `psrr` testbench takes the response of OUTP - OUTN to VDD over its response to photocurrent, both from AC runs in one deck, and prints the photocurrent that 1 mV of ripple equals at 100 MHz (`psr_na_per_mv`, the project row `psrr` holds it to 4 nA/mV at every corner) and at 1, 10 and 300 MHz, with the response of OUT and VREF to VDD. `make psrr-plot` draws it against frequency at every corner (`doc/psrr.png`).

The sensitivity is set by the output noise over the whole band, not by the 1 to 500 MHz of the noise row. Stage 2 of the limiter and an NMOS output stage form a second-order low-pass section, whose pair of poles has a Q of 0.95 to 1.51 in the model's fit of the limiter. A feedback pair from the outputs onto the stage-2 outputs closes a loop whose gain sets most of its frequency, so the frequency follows the MOS corner (about 680 MHz at tt, 450 MHz at ss_hot, 1.05 GHz at ff_cold). The section slows where the noise is highest and stays fast at ff with high resistors and capacitors, 1.98 V and 125 C, a crossed corner where the TIA is slowest. RF is 8.1 kohm, so that the chain keeps 350 MHz there. The limiter alone has 447 to 1020 MHz (chain_ac, extracted core, at the commit of section Drain headroom). The model prints its noise bandwidth beside its 3 dB bandwidth, and the transistor chain's whole-band noise beside its own. The design notes give the attempts and the model sweep (`doc/model_sweep.rst`) the levers.

The output is valid from VDD = 1.62 V. Below about 1.35 V at ss_cold, and about 1.15 V at tt, ss_hot and ff_cold, the TIA loop is unstable and OUT rings during the supply ramp (ff_hot stays stable down to 1.1 V). The project row `tia_phase_margin_low_supply` holds the loop margin at 1.5 V to 45 degrees for each pixel at every corner.

### Drain headroom

`make headroom` takes the receiver's operating point on the schematic at the five locked and the six crossed corners, in the dark and, for the steady-light canceller, at 2, 20 and 100 uA of steady light, and writes each signal-path and bias device's worst Vds - Vdsat with its corner to `build/headroom.txt`. Each canceller device is judged where it is meant to be on (its sources and regulation amplifiers lit only, its integrator lit and in the dark where the integrator is not railed). Switches, holds and the power-down footer, which run in triode or off on purpose, are listed apart with their reasons. The limiter was resized before it was drawn, the offset loop lost its level-shift legs, and the core's VPB regulator tail and the canceller's integrator were resized, so that every device keeps 50 mV (design notes, Drain headroom, Offset loop, Integrator and bias headroom). The figures below are from the schematic, `make headroom` at commit ea7bb5f.

| block | devices | least margin, mV | device and corner |
|---|---|---|---|
| TIA core | stages 1 to 3, VREF replica, VPB regulator | 64.4 | xntl (regulator tail), ff_hot |
| limiter | every device | 56.0 | xm1a (stage-1 pair), ff with slow passives |
| offset loop | every device | 70.8 | xm2 (pair), ff_hot |
| bias | every device | 222.5 | xp_ref1 (PMOS diode), ff_hot at 1.62 V |
| canceller | integrator, its bias and the dead-band sinks | 51.2 or more | |
| canceller | source units xp1 to xp10 | -50.9, short | 100 uA at ss_hot (Vds 291 against Vdsat 342 mV) |
| canceller | regulation and monitor amplifiers (xam, xac) | -47.9, short | tails xt at 100 uA at ss_hot; pairs xa1 36.2 mV at 2 uA with fast passives at ss_cold; pull-ups xl2oa and xl2ob -37.7 mV at 2 uA at ff_hot |

The eighteen short devices are all in the canceller's source and its two amplifiers, and stand in `signoff/pending` (dc_cancel_headroom) with three recorded attempts. The dead band of the sinks on vs, which keeps the source off in the dark, takes about 0.22 V of the source's headroom, and every row holds at each of these points.

After the resize the limiter gives 27.7, 25.8, 28.9, 28.4 and 23.6 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, so the plan's 23 dB now holds at ff_hot, and the chain 570, 396, 604, 582 and 456 MHz (chain_ac, extracted core with the other blocks as drawn or written at commit 2fe3925). The model gives 1.570, 1.544, 1.794, 1.499 and 1.780 uA pp of sensitivity, and the eye is at least 297 mV high and 0.912 UI wide (ss_cold). Every row of the model, chain_ac, tia_ac, noise, offset, offset_loop, startup, power and eye testbenches holds at every locked corner. The psrr row reads 4.11 nA/mV at ss_cold against its 4 nA/mV, and 4.07 nA/mV with the limiter as it was at 3231f2e, so it misses with either limiter and the resize adds 0.04 nA/mV. The supply power at tt rises from 10.09 to 10.33 mW, and with PWDN high the receiver draws 58.2 uA at ff_hot against 55.2 uA (power testbench). The rise at ff_hot was not traced.

## Steady light

Steady light on the selected pixel is drawn out of its PIX pin, and without help it would flow through RF and move OUT by 8.1 mV per uA. The steady-light canceller (`spice/dc_cancel.spice`) supplies it at TIN instead. An OTA with a source-degenerated PMOS pair compares OUT with VREF and integrates onto an 8.2 pF MIM returned to VDD, so the held voltage VDD - vint is the source's drive and the integrator starts at VDD, with the source off, when the supply ramps. A regulation amplifier forces VDD - vint, less a dead band, across a degeneration resistor Rs of 2.8 kohm in series with ten PMOS units, so the source's transconductance is close to 1/Rs once it carries current, and the loop's crossing moves by a factor of 1.1 to 1.4 from 2 to 100 uA at every corner but ff_hot, where it moves by 2.9. Rs and RF are both 1.41 um res_high_po, so their ratio, which sets the loop gain with the integrator, tracks the resistor corner. A one-tenth copy (one unit of Rs, one PMOS unit and its own regulation amplifier on the same integrator node) drives IMON, so the copy's output voltage does not enter its current. The integrator and both source gates are held at VDD while PWDN is high and until the block's bias current flows.

The unselected pixels' steady light comes from VPB through their shunt switches. VPB is held by a regulator on VREF whose PMOS pass device sources it, and each shunt switch is 12 um in two fingers. A larger diode replica at stage 1's 16 to 11 ratio was weighed and dropped: at twice the VREF replica it draws 0.78 mA at tt and still falls 49 mV at ss_hot under 300 uA, and four times the replica (1.56 mA) falls 22 mV. The regulator draws about 0.17 mA at tt and falls about 11 mV at ss_hot. Its pass gate returns to VDD through a 0.5 pF MIM, so VPB moves only 0.04 to 0.05 V/V with supply ripple at 100 MHz. In the dark VPB stands within 1.5 mV of TIN.

IMON is a current output, to be read by an ADC input with a resistor to VSS. The testbenches load it with 20 kohm, which gives 0.2 V at 100 uA of steady light. With PWDN high IMON carries no current.

| row (testbench) | what it holds |
|---|---|
| `eye_ambient`, `eye_ambient_width` (eye) | eye height at least 50 mV and width at least 0.6 UI at 3 uA pp on 100 uA of steady light, every corner |
| `imon_accuracy` (imon) | ten times the IMON current within 10 % of the steady light at 20 and 100 uA, every corner; the error at 5 uA is printed beside its allowance of 10 % plus 0.15 uA |
| `imon_accuracy_mismatch` (imon) | the same at 3 sigma over 50 fixed-seed samples at tt |
| `dc_loop_phase_margin` (dc_loop) | the canceller's loop, broken by double injection at the harness's probe between the source's output and TIN with its operating point kept, at least 45 degrees at 2 and 100 uA; its crossing (`fc_khz`) and the high-pass corners that the data sees at OUT (`tia_hp_khz`) and at the outputs with the offset loop (`chain_hp_khz`) are printed |
| `isolation_ambient`, `unselected_pixel_level` (isolation) | isolation at least 40 dB, and every unselected pixel within 50 mV of TIN, with 100 uA on every unselected pixel, each pixel selected in turn |
| `sensitivity_ambient` (model) | at most 4 uA pp with 100 uA of steady light, with the light's shot noise added by the model |
| `psrr_ambient` (psrr) | the psrr figure with 100 uA of steady light, at most 4 nA/mV at 100 MHz |
| `recovery` (recovery) | OUT - VREF within 10 mV of its dark value 50 us after the steady light steps from 0 to 100 uA, from a transient without data at a 20 ns maximum step; the offset loop's state and the select settling time are printed |

The recovery testbench also moves SEL from a dark pixel to one with 20 uA and prints the time until OUT - VREF stays within 5 mV of its final value (`t_select_us`). That is the dwell that a line-of-sight scan needs after each change of SEL. The test-current testbench reads the injected current in the inductor branch, where it enters the TIA, because at DC the canceller supplies it and RF carries almost none, and it prints IMON's step beside it.

`make recovery-eye` runs the whole receiver at tt with the pattern's mean from the start, 100 uA of steady light from 1 us, and two PRBS-7 periods from 51 us, and measures the eye on those two periods. The 50 us before the pattern run at a 20 ns maximum step, and the pattern at the eye testbench's 20 ps, so the run takes about 8 CPU minutes where the whole 50 us with data would take about 6 CPU hours. It is not the same run with data throughout, and the eye it gives is that of the data arriving after the loops have settled.

The figures below come from `.ci/run` in a fresh clone at commit e65c8ed (extracted core, the other blocks as schematics). The rows' limits are the project's.

| figure (testbench) | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| eye height at 3 uA pp on 100 uA, mV (eye) | 493 | 362 | 543 | 484 | 240 | at least 50 |
| eye width at 3 uA pp on 100 uA, UI (eye) | 0.991 | 0.985 | 0.956 | 0.992 | 0.991 | at least 0.6 |
| IMON error at 20 and 100 uA, % (imon) | -0.91, -0.39 | -1.23, -0.51 | -0.25, -0.28 | -0.85, -0.37 | -1.42, -0.58 | within 10 |
| IMON error at 5 uA, uA (imon) | -0.11 | -0.16 | 0.01 | -0.08 | 0.05 | 0.65 (printed) |
| loop margin at 2 and 100 uA, deg (dc_loop) | 48.1, 80.2 | 47.1, 78.1 | 55.6, 80.5 | 47.3, 79.7 | 77.4, 77.5 | at least 45 |
| loop crossing at 2 and 100 uA, kHz (dc_loop) | 24.5, 31.4 | 18.2, 23.6 | 22.2, 25.5 | 31.6, 40.9 | 11.8, 33.7 | 17 to 50 (plan) |
| high-pass corner at OUT at 2 and 100 uA, kHz (dc_loop) | 16.7, 26.3 | 12.4, 17.9 | 15.7, 20.7 | 21.5, 34.3 | 10.0, 27.6 | |
| high-pass corner at the outputs, both loops, at 2 and 100 uA, kHz (dc_loop) | 209, 162 | 101, 75 | 232, 176 | 322, 248 | 135, 104 | 250 (plan) |
| offset loop crossing, kHz (offset_loop) | 209 | 107 | 229 | 317 | 137 | |
| OUT - VREF 50 us after 0 to 100 uA, against dark, mV (recovery) | 1.92 | 3.46 | 1.39 | 1.78 | 5.17 | at most 10 |
| offset loop state fp - fn at that time, against dark, mV (recovery) | 0.86 | 1.71 | 0.59 | 0.84 | 2.28 | |
| select settling, dark pixel to 20 uA, within 5 mV, us (recovery) | 23.6 | 31.9 | 10.1 | 17.3 | 18.4 | |
| isolation with 100 uA on every unselected pixel, dB, worst pixel (isolation) | 47.0 | 45.1 | 45.5 | 48.2 | 48.9 | at least 40 |
| worst unselected pixel against TIN at 100 uA each, mV (isolation) | 16.0 | 32.3 | 26.7 | 9.5 | 15.2 | at most 50 |
| sensitivity on 100 uA, uA pp (model) | 2.88 | 2.64 | 3.04 | 2.98 | 3.13 | at most 4 |
| whole-band input noise on 100 uA with shot noise, uA rms (model) | 0.184 | 0.164 | 0.198 | 0.189 | 0.184 | |
| canceller's current noise at 100 MHz on 100 uA, pA/rtHz (model) | 3.25 | 3.40 | 2.95 | 3.07 | 3.57 | below 5.66, the shot noise |
| supply rejection on 100 uA at 100 MHz, nA/mV (psrr) | 11.6 | 44.5 | 48.2 | 8.6 | 13.0 | at most 4, missed |
| same at 1, 10 and 300 MHz, nA/mV (psrr) | 22, 32, 16 | 90, 74, 78 | 60, 59, 101 | 12, 32, 4.8 | 14, 23, 25 | |
| IMON step with TDATA high in test mode, uA (test_current) | 0.985 | 0.976 | 0.992 | 0.987 | 0.940 | a tenth of 9.91 to 9.98 |

At 3 sigma over 50 samples at tt the IMON error reads -14.8 % and +12.4 % at 20 uA (sigma 4.54 %) and stays within the limit at 100 uA, so `imon_accuracy_mismatch` is missed at 20 uA. The core's own offset between OUT and VREF accounts for 3.0 % of sigma there, and the design notes (Monitor mismatch) give the three attempts. The supply rejection with 100 uA of steady light is missed at every corner. Most of it enters through the selected series switch, whose gate sits at VDD while it carries the steady current, and the rest through the canceller's own source (design notes, Supply ripple under steady light). Both rows stand in `signoff/pending` with their attempts. The canceller's loop crosses at 11.8 kHz at 2 uA at ff_hot, below the plan's 17 kHz, and the high-pass corner at the outputs reaches 322 kHz at ff_cold, above the plan's 250 kHz, where the offset loop alone crosses at 317 kHz. At 2 uA, where the loop's margin is lowest (47.1 degrees at ss_hot), OUT's response to photocurrent peaks by about 4 dB near 30 kHz (dc_loop testbench's AC run at ss_hot, read from its curve). The offset loop's own high-pass lies above that, so the response at the outputs shows no peak. After a change of SEL to a pixel with 20 uA the level undershoots by about 10 mV before it settles (recovery testbench at ff_hot). With PWDN high IMON carries 0.9 nA at tt. In the dark the canceller's source carries below 0.002 uA at every corner but ff_hot (0.045 uA), from an operating point with the extracted core (design notes, Dark current from the integrator's offset).

`make recovery-eye` at commit e65c8ed gave an eye of 492.98 mV and 0.9909 UI at tt in 7.0 CPU minutes, beside 504.7 mV and 0.992 UI in the eye testbench without steady light and 493.0 mV and 0.991 UI with 100 uA of steady light from the operating point (row eye_ambient). It was run at tt only.

## Model

`borlume/model.py` is the receiver's model, on numpy, scipy and python-control. It writes the TIA as node equations: the pixel node (photodiode, well diode, switch and wiring capacitance, pixel bias), the series switch, SUM, the inductor with its Q = 8 loss, the core's gain with its poles and its input admittance, and RF with CF. The limiter with its offset loop follows as a fitted transfer with its high-pass corner. Each noise source is referred to the input, and the core's input noise acts on the whole admittance at TIN. The eye's half opening comes from the model's own pulse response over the PRBS-7 pattern, and the sensitivity is the smallest photocurrent whose Q, with the offset at its 20 mV limit, gives a BER of 1e-12.

The `model` testbench in `signoff/borlume.toml` is a command. At each corner it runs three decks on the netlist that signoff hands it, with the core extracted: `benches/model_core.sp` (the receiver with the TIA loop opened at TIN, a 1 uA current between PIX0 and SUM, the pixel and SUM nodes driven, and the core's input noise), `benches/model_limiter.sp` (limiter, offset loop and bias alone, with the top level's route loads) and `benches/model_chain.sp` (the transistor chain's AC, its `.noise` from 1 to 500 MHz with per-device totals, and its output noise from 1 MHz to 25 GHz). The model reads port and net quantities only, because the extracted core is flat and renumbered. It prints `sens_ua_pp` and `bw_err_pct`, every parameter it took, its bandwidth with the inductor shorted, its noise bandwidth beside its 3 dB bandwidth (`model_noise_bw_mhz`, the integral of the squared response from 1 MHz to 20 GHz against its square at 10 MHz, and `chain_noise_bw_mhz` for the chain), its noise against the chain's, the chain's output noise over the same band referred to the input through the chain's transimpedance at 10 MHz (`chain_noise_ua_rms`, beside the model's `model_noise_ua_rms`, which is the figure that sets the sensitivity), its own noise split, and the chain's noise split by device groups (`borlume/noise_split.py`, which integrates ngspice's per-device spectra itself and groups them by block, device type and the nets that each device reaches, with fingers summed). Nothing is shared with other testbenches or cached.

Under steady light dc_cancel supplies the selected pixel's photocurrent at TIN, so the core keeps its dark operating point, and the model runs two more decks at each corner. `benches/model_core_light.sp` holds the core alone with the light's current drawn through the selected switch and supplied at TIN, and gives the core's own levels and the switch's resistance at each steady current. The switch carries the light, so its resistance falls (at ss_hot from 463 ohm in the dark to 400 ohm at 100 uA), and the model uses the value at each current because the wider band it gives adds noise. `benches/model_dc_cancel.sp` holds dc_cancel with its bias branch, TIN held at its level through a 0 V source, and the block's loop closed around a transimpedance equal to the core's from TIN to OUT at DC. It gives the block's current at 0, 2, 5, 10, 20, 50 and 100 uA of steady light, its loop gain T from the share of the light that it carries, T/(1 + T), and its output current noise into TIN from `.noise`. The model adds that noise at TIN, adds the shot noise 2qI of the steady light at the pixel (ngspice's sources make none, and the model prints a note that says so), and puts the loop's crossing on the chain as a first-order high-pass beside the offset loop's. It prints `sens_ambient_ua_pp`, the sensitivity with 100 uA of steady light, beside `sens_ua_pp`, which keeps its meaning as the dark figure with dc_cancel in its dark state. Beside them stand the block's noise density at 10 MHz, 100 MHz and 1 GHz with the shot noise (5.66 pA/rtHz at 100 uA), its crossing and margin at 2 and 100 uA, and the combined high-pass corner. The project row `sensitivity_ambient` holds `sens_ambient_ua_pp` to 4 uA pp at every corner, and `make ambient-plot` draws the sensitivity against steady light at ss_hot and tt (`doc/sensitivity_ambient.png`).

In the sign-off run at commit e65c8ed (model, extracted core) the sensitivity with 100 uA of steady light is 2.64 to 3.13 uA pp, worst at ff_hot. dc_cancel's own noise at 100 uA is 2.95 to 3.57 pA/rtHz at 100 MHz, below the 5.66 pA/rtHz of shot noise. In the dark the block is present with its drain capacitance at TIN (7 to 9 fF more input capacitance in the fit), and the dark sensitivity is 1.54 to 1.99 uA pp against 1.54 to 1.97 at 0e9207c. The model's own dark terms for the block, its noise and its high-pass, account for about 0.3 % of the sensitivity.

`make model-sweep` runs the model at every locked and crossed corner, sweeps the sensitivity levers (a filter after the limiter with the corner dependence of its circuit, the limiter's bandwidth and gain, RF, CF and the input capacitance, each also with 40 fF more at TIN) and the inductor, RF and CF, and writes `doc/model_sweep.rst`. It reruns in one command on whatever core the tree holds. `make plots` draws `doc/chain_ac.png`, `doc/input_noise.png` and `doc/ber.png` from a model run at every corner.

## Datasheet

`doc/datasheet.rst` is the receiver's reference manual: description, pins, operating conditions, the electrical table, figures at each corner, sensitivity and noise by source, the inductor's role and range, and the test-mode procedure with its limits. `make datasheet` generates its two tables (`doc/datasheet_table.rst` by `borlume/datasheet.py` from the sign-off runs' `spec/values.csv`, and `doc/datasheet_figures.rst` by `borlume/datasheet_figures.py` from the run folders). Both generators take each row's source from the configuration that the run was made with: rows whose testbench holds a drawn block are "extracted" with the drawn and the schematic blocks named, `model.*` rows are "model".

## Results

Every figure below was made by `.ci/run` in a fresh clone at commit 9289238, where the offset loop was simulated extracted beside the core, with a copy of the shared documents beside it, an empty HOME and the distribution's `python3` first on the path (`PATH=/usr/bin:/bin:$PATH`). It took 26.7 minutes on 8 cores and 170 CPU minutes, passed 237 Python tests with one listed miss, and ended in SIGNOFF OPEN for `signoff/borlume.toml`, whose only failing items are the two rows that stand in `signoff/pending` (psrr_ambient and imon_accuracy_mismatch), and in SIGNOFF PASS for the four drawn blocks' own configurations. All three planted faults of the receiver and the layout fault of the core were caught. Every receiver bench of that run holds the extracted TIA core and offset loop (Magic, capacitance only) with the limiter, canceller, select decoder, bias and test injector as schematics. That run took more CPU time than CI may take, so the offset loop's layout key was then taken out again (`receiver_drawn_blocks` in `signoff/pending`), and the commits since simulate the core alone extracted, as the run at e65c8ed did. signoff's own table calls these rows "met on the schematic" because some block in the bench is undrawn. The value is the worst over the corners, pixels, steady-light levels or samples that the row covers. The column "four drawn" is `.ci/run` at commit 2e5b755, where the limiter and the canceller were extracted as well, which took 47.8 minutes on 8 cores and 312 CPU minutes and is therefore not what CI runs (`receiver_drawn_blocks` in `signoff/pending`). The previous column is `.ci/run` at commit e65c8ed, before the headroom work, with the core alone extracted.

| row | limit | value | where | previous, at e65c8ed | four drawn, at 2e5b755 | unit | source |
|---|---|---|---|---|---|---|---|
| zt | at least 72 | 75.74222 | ff_cold | 75.74245 | 75.74158 | dBohm | extracted core and offset loop |
| bw | at least 350 | 427.815 | ss_hot | 378.978 | 375.79 | MHz | extracted core and offset loop |
| noise | at most 170 | 106.967 | ss_hot | 106.813 | 108.699 | nA rms | extracted core and offset loop |
| offset | at least -20, at most 20 | -7.680474 | tt, 3sigma of 50 samples | -8.271231 | -7.205349 | mV | extracted core and offset loop |
| test_current | at least 9.2, at most 10.8 | 9.91356 | ss_cold | 9.91356 | 9.91356 | uA | extracted core and offset loop |
| power | at most 15 | 10.3097 | tt | 10.1085 | 10.3155 | mW | extracted core and offset loop |
| sensitivity | at most 3 | 1.95797 | ss_cold | 1.98882 | 1.70783 | uA pp | model |
| isolation | at least 40 | 44.396 | ss_hot sel=3 | 44.7443 | 44.4255 | dB | extracted core and offset loop |
| test_leakage | at most 10 | 0.0564866 | ff_hot | 0.0564956 | 0.0564865 | nA | extracted core and offset loop |
| tia_phase_margin | at least 45 | 64.5475 | ss_cold sel=3 | 64.8353 | 63.1685 | deg | extracted core and offset loop |
| offset_loop_phase_margin | at least 45 | 87.6978 | ss_cold | 90.3108 | 87.7002 | deg | extracted core and offset loop |
| startup | at most 2 | 1.28822 | ss_cold | 0.847972 | 1.29192 | us | extracted core and offset loop |
| eye_height_typical | at least 100 | 545.448 | tt | 504.714 | 556.115 | mV | extracted core and offset loop |
| eye_width_typical | at least 0.7 | 0.9923 | tt | 0.9915 | 0.9908 | UI | extracted core and offset loop |
| eye_height | at least 50 | 294.451 | ff_hot | 242.754 | 298.531 | mV | extracted core and offset loop |
| eye_width | at least 0.6 | 0.9048 | ss_cold | 0.9486 | 0.9094 | UI | extracted core and offset loop |
| eye_height_mismatch | at least 50 | 514.973 | tt sample 7 | 481.689 | 540.115 | mV | extracted core and offset loop |
| model_bandwidth | at most 10 | 1.87637 | ss_hot | 2.22603 | 2.07666 | % | model |
| test_current_each_pixel | at least 9.2, at most 10.8 | 9.91356 | ss_cold sel=0 | 9.91356 | 9.91356 | uA | extracted core and offset loop |
| test_current_mismatch | at least 9.2, at most 10.8 | 9.753722 | tt, 3sigma of 50 samples | 9.789982 | 9.733869 | uA | extracted core and offset loop |
| tia_phase_margin_inductor | at least 45 | 64.2731 | ss_cold lval=7n sel=3 | 64.5617 | 62.9171 | deg | extracted core and offset loop |
| psrr | at most 4 | 3.6245 | tt | 3.728502 | 3.88594 | nA/mV | extracted core and offset loop |
| psrr_ambient | at most 4 | 47.9111, missed | ss_cold steady=100u | 48.16133 | 51.764, missed | nA/mV | extracted core and offset loop |
| tia_phase_margin_low_supply | at least 45 | 55.1423 | ss_cold sel=3 vdd=1.5 | 55.7956 | 53.9646 | deg | extracted core and offset loop |
| test_mode_toggle | at least 100 | 641.289 | ss_cold sel=0 | 599.465 | 640.478 | mV | extracted core and offset loop |
| eye_ambient | at least 50 | 289.153 | ff_hot steady=100u | 239.593 | 292.927 | mV | extracted core and offset loop |
| eye_ambient_width | at least 0.6 | 0.9078 | ss_cold steady=100u | 0.9559 | 0.9122 | UI | extracted core and offset loop |
| imon_accuracy | at least -10, at most 10 | -1.92614 | ff_hot steady=20u | -1.42132 | -2.13972 | % | extracted core and offset loop |
| imon_accuracy_mismatch | at least -10, at most 10 | -13.76845, missed | tt steady=20u, 3sigma of 50 samples | -14.80947 | -16.21756, missed | % | extracted core and offset loop |
| dc_loop_phase_margin | at least 45 | 47.1653 | ff_cold steady=2u | 47.1436 | 47.7826 | deg | extracted core and offset loop |
| isolation_ambient | at least 40 | 44.8592 | ss_hot sel=3 | 45.0635 | 44.888 | dB | extracted core and offset loop |
| unselected_pixel_level | at most 50 | 36.1619 | ss_hot sel=0 | 32.3214 | 36.1614 | mV | extracted core and offset loop |
| sensitivity_ambient | at most 4 | 3.24192 | ss_cold | 3.12993 | 3.0145 | uA pp | model |
| recovery | at most 10 | 6.29868 | ff_hot | 5.16869 | 5.92213 | mV | extracted core and offset loop |

The listed miss is the model's check that its noise bandwidth exceeds its 3 dB bandwidth, which the test runs on the extracted and the schematic core at tt. The limiter's second-order section rolls off faster than one pole, so the two bandwidths lie close together and the test fails on at least one of its two cores. The drawn blocks alone, from the same run: the core gives the core_zt row and 10447 um2, the limiter 13283 um2, the offset loop 8207 um2 and the canceller 41634 um2 (signoff's bounding boxes).

The model and the transistor chain, from the same run, at each corner (the noise figures are input-referred, the 1 to 500 MHz noise and the whole-band noise referred through the 10 MHz transimpedance):

| corner | sensitivity, uA pp | model bandwidth, MHz | transistor bandwidth, MHz | error, % | model noise bandwidth, MHz | transistor noise bandwidth, MHz | model noise, 1 to 500 MHz, nA | transistor noise, nA | model whole-band noise, uA rms | transistor whole-band noise, uA rms |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.677 | 617.1 | 608.5 | 1.42 | 583.7 | 575.7 | 71.6 | 71.2 | 0.1023 | 0.1000 |
| ss_hot | 1.658 | 436.5 | 428.5 | 1.88 | 425.1 | 416.6 | 107.7 | 106.9 | 0.1010 | 0.0983 |
| ss_cold | 1.958 | 663.8 | 658.2 | 0.85 | 688.7 | 668.9 | 79.3 | 78.5 | 0.1255 | 0.1215 |
| ff_cold | 1.572 | 598.9 | 590.5 | 1.41 | 655.8 | 642.4 | 54.2 | 54.2 | 0.0923 | 0.0901 |
| ff_hot | 1.864 | 466.0 | 468.4 | 0.53 | 496.5 | 493.0 | 81.9 | 82.0 | 0.1018 | 0.1006 |


The plan's budgets and the other printed figures, from the same run and judged by no row, are below. The supply current with PWDN high at every corner comes from `make datasheet` after that run. The limiter's own bandwidth sits below the plan's 1.2 GHz on purpose, because stage 2 and its output stage form the section that limits the band, and it stands in `signoff/pending`.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot | plan |
|---|---|---|---|---|---|---|
| chain transimpedance, dBohm (chain_ac) | 105.1 | 104.8 | 107.2 | 104.1 | 100.1 | at least 96 |
| chain bandwidth, MHz (chain_ac) | 608 | 428 | 658 | 589 | 467 |  |
| chain bandwidth with the inductor shorted, MHz (chain_ac) | 597 | 425 | 659 | 564 | 457 |  |
| chain peaking above 10 MHz, dB (chain_ac) | 0.00 | 0.00 | 0.09 | 0.00 | 0.00 |  |
| limiter gain, dB (chain_ac) | 27.7 | 25.8 | 28.9 | 28.4 | 23.6 | at least 23 |
| limiter bandwidth, MHz (chain_ac) | 778 | 498 | 735 | 1123 | 756 | at least 1200 |
| stage-1 tail headroom, mV (chain_ac) | 503 | 404 | 176 | 654 | 882 | at least 150 at ss_cold |
| switch on-resistance, ohm (isolation) | 204 | 460 | 404 | 109 | 173 | at most 500 |
| offset-loop DC gain (offset_loop) | 51.3 | 40.3 | 61.4 | 54.4 | 30.2 | at least 20 |
| offset-loop high-pass corner, kHz (offset_loop) | 155 | 94 | 156 | 215 | 109 | 50 to 250 |
| supply rejection at 1, 10, 100 and 300 MHz, nA/mV (psrr) | 0.28, 0.62, 3.62, 8.5 | 0.40, 0.68, 0.47, 5.6 | 0.69, 0.85, 3.42, 8.3 | 0.33, 0.31, 3.36, 8.0 | 0.40, 0.75, 3.34, 13.4 | |
| OUT and VREF against VDD at 100 MHz, V/V (psrr) | 0.170, 0.175 | 0.196, 0.191 | 0.205, 0.194 | 0.160, 0.165 | 0.194, 0.190 | |
| ready time, us (startup) | 3.28 | 3.85 | 3.75 | 2.88 | 3.27 |  |
| supply current with PWDN high, uA (power, make datasheet) | 0.06 | 1.91 | 0.00 | 0.01 | 58.13 | at most 10 at tt |

### Crossed corners

`make crossed` runs every receiver testbench once, outside CI, at six corners that cross the locked ones (`corners/crossed.toml`, which adds them to `signoff/borlume.toml`): fast and hot at the low supply, slow and cold at the high supply, and slow transistors with low passives or fast transistors with high passives at both temperatures. It was run at commit 10ea9b6, before the steady-light work, with the extracted core and without mismatch samples, and it was not run again on this design.

| figure (bench) | ff, 1.62 V, 125 C, low R and C | ss, 1.98 V, -40 C, high | ss, 1.62 V, 125 C, low | ss, 1.62 V, -40 C, low | ff, 1.98 V, -40 C, high | ff, 1.98 V, 125 C, high | limit |
|---|---|---|---|---|---|---|---|
| zt, dBohm (tia_ac) | 76.4 | 78.4 | 76.5 | 75.8 | 78.3 | 78.9 | at least 72 |
| bw, MHz (chain_ac) | 451 | 690 | 511 | 776 | 435 | 362 | at least 350 |
| noise, nA rms (noise) | 92.3 | 55.6 | 106.2 | 78.6 | 48.9 | 82.9 | at most 170 |
| supply rejection at 100 MHz, nA/mV (psrr) | 3.50 | 8.67 | 5.60 | 8.62 | 8.81 | 2.27 | at most 4 at the locked corners |
| TIA loop margin, deg, worst over pixels and 7 to 13 nH (tia_loop) | 83.3 | 78.8 | 62.0 | 53.2 | 91.2 | 90.4 | at least 45 |
| TIA loop margin at 1.5 V, deg (tia_loop) | 82.3 | 54.2 | 57.8 | 42.7 | 85.1 | 86.8 | at least 45 at the locked corners |
| offset loop margin, deg (offset_loop) | 93.0 | 90.0 | 91.8 | 90.6 | 90.5 | 93.6 | at least 45 |
| start-up, us (startup) | 0.56 | 0.78 | 0.51 | 0.41 | 0.86 | 0.97 | at most 2 |
| test current, uA, every pixel (test_current) | 9.87 | 9.93 | 9.86 | 9.85 | 9.92 | 9.92 | 9.2 to 10.8 |
| test-mode output step, mV (test_toggle) | 546 | 757 | 621 | 567 | 720 | 693 | at least 100 |
| injector leakage, nA (test_leak) | 0.056 | 0.003 | 0.057 | 0.003 | 0.003 | 0.057 | at most 10 |
| isolation, dB, worst pixel (isolation) | 47.0 | 46.8 | 43.2 | 44.4 | 49.3 | 48.9 | at least 40 |
| eye height, mV, at 3 uA pp (eye) | 170 | 733 | 290 | 403 | 659 | 161 | at least 50 |
| eye width, UI (eye) | 0.977 | 0.910 | 0.983 | 0.985 | 0.973 | 0.970 | at least 0.6 |
| sensitivity, uA pp (model) | 2.26 | 1.44 | 2.35 | 2.55 | 1.13 | 1.91 | at most 3 |
| model bandwidth error, % (model) | 1.4 | 1.9 | 2.1 | 0.7 | 1.8 | 1.3 | at most 10 |
| power, mW (power) | 9.3 | 10.3 | 6.6 | 5.2 | 15.7 | 16.5 | at most 15, at tt only |

Every block works at every crossing, and the sensitivity now holds at each of them (2.55 uA pp at worst, from 3.15 before), with at least 362 MHz of bandwidth. Two figures that rows hold at the locked corners are missed here and stand in `signoff/pending` as findings. The supply rejection reaches 8.8 nA/mV where the process and the passive corners cross, because the coupling MIM follows the capacitor corner while the trip point's slope follows the MOS corner. The released design gave 14.7 to 23.1 nA/mV at the same corners (psrr bench on commit feb8554). The TIA loop keeps 42.7 degrees at 1.5 V at ss with low passives and -40 C, below the supply range, and 53.7 degrees at its own 1.62 V.

The receiver has no logic, so it has no logic testbench and no OpenROAD flow, and nothing stands pending for them.

## Planted faults

| fault | configuration | caught by |
|---|---|---|
| `tests/faults/switch_tap_off_pixel.patch`: the contacts from each switch well's body tap to its pixel are left out of the layout script, and the layout is rebuilt | `signoff/tia_core.toml` | lvs |
| `tests/faults/injector_mirror_ratio.patch`: the injector tail unit is 10 um wide in place of 8 um | `signoff/borlume.toml` | the test_current row |
| `tests/faults/offset_cap_area.patch`: the offset loop's MIM is drawn and written with 2.48 um sides in place of 78.4 um, a thousandth of its area, and its plates are reached by two straps, so the loop's high-pass corner moves into the data's band | `signoff/borlume.toml` | the bw row of chain_ac, a short AC bench (10.5 MHz at ff_cold and 12.3 MHz at tt against 350, in `signoff sim` runs of the patched tree; the model's sensitivity row then reads 2.20 to 3.15 uA pp and fails only at ff_cold, so it is not the target) |
| `tests/faults/imon_copy_resistor.patch`: the monitor copy's resistor is drawn as two 31.5 um strips in place of 63 um and written 63 um long in place of 126 um, so its resistance and its dead band both halve | `signoff/borlume.toml` | the imon_accuracy row (IMON reads 6.0 times the light at 20 uA and 2.8 times at 100 uA at tt) |

## Commands

On a fresh machine every target first installs the Python packages and builds the layout that it needs.

| command | what it does |
|---|---|
| `make setup` | makes the project's own Python environment in `.venv` from the first `python3` on the path and installs the packages of `requirements.txt` into it |
| `make layout` | builds `build/gds/BLOCK.gds` from `layout/BLOCK.py` for every drawn block |
| `make layout-picture` | draws `doc/BLOCK_layout.png` of every drawn block from its built GDS |
| `make eye` | runs the whole receiver with the extracted core at tt on two PRBS-7 periods at 3 uA pp and writes `doc/eye_tt.png` |
| `make recovery-eye` | runs the whole receiver at tt with 100 uA of steady light stepped in at 1 us and the pattern from 51 us, and prints the eye on the pattern (outside CI) |
| `make model-sweep` | runs the model at every locked and crossed corner and sweeps the sensitivity levers, the inductor, RF and CF into `doc/model_sweep.rst` (outside CI) |
| `make plots` | runs the model at every corner and draws the datasheet's chain, noise and BER plots |
| `make datasheet` | after `make check`, generates the datasheet's tables from its runs and a power run at every corner |
| `make psrr-plot` | runs the psrr bench at every corner and draws `doc/psrr.png`, the photocurrent that 1 mV of VDD ripple equals from 1 MHz to 1 GHz (outside CI) |
| `make ambient-plot` | runs the model at ss_hot and tt and draws `doc/sensitivity_ambient.png`, the sensitivity against 0 to 100 uA of steady light on the selected pixel (outside CI) |
| `make crossed` | runs every testbench once at the six crossed corners of `corners/crossed.toml` (outside CI) |
| `make headroom` | takes the operating point on the schematic at every locked and crossed corner, in the dark and with 2, 20 and 100 uA of steady light on the selected pixel, and writes each signal-path and bias device's worst Vds - Vdsat over the points where it is meant to be on to `build/headroom.txt` (outside CI) |
| `make check` | what CI runs: installs the Python packages, builds the layout, runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

While designing, one bench runs at one corner with `signoff sim signoff/borlume.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and the receiver is not signed off while it does. Python 3.11 or later with numpy, scipy, python-control, matplotlib, pytest and klayout runs the layout scripts, the measurements and the tests. `requirements.txt` pins them, and `make setup` installs them into the project's own environment (`.venv`, or the folder that `VENV` names), because a distribution's own `python3` refuses pip installs. Every make recipe runs with that environment first on the path, so the signoff benches, which call `python3`, find the packages. On a Debian system that environment needs the `python3-venv` package, which `.ci/run` installs where it is missing. Plots that are committed (`make eye`, `make plots`, `make psrr-plot`, `make ambient-plot`, `make layout-picture`) name the commit that made them, and these targets refuse a tree with uncommitted changes. Magic and netgen, which signoff runs for DRC, LVS and extraction, are part of this machine's tools.
