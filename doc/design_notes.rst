Design notes
============

Failures met while the receiver was designed, each with its cause and the fix that is now in the design or its testbenches. Figures are from the schematic.

TIA core
--------

Trip point above the plan's value
   The plan took the inverter trip point at 0.63 V at ss_cold. With pfet_01v8_lvt at twice the NMOS width it came out at 0.82 to 0.91 V, and a 3.6 um series switch, whose source sits at that level, measured 2.5 to 4.7 kohm. Every inverter now has its PMOS at half the NMOS width, which puts the trip point at 0.72 to 0.77 V at every corner. The series switch is 7 um in two fingers (491 ohm at ss_hot), and the shunt switch is 6 um.

Second loop crossing with 30 nH
   A first cut with CF of 25 fF, 30 nH and a 5 um switch had 363 MHz of TIA bandwidth at ss_hot, 736 ohm of switch and 41 degrees of margin at a second 0 dB crossing near 6 GHz. With CF cut to 8 fF and the larger switch, 30 nH still left 36.9 degrees at tt over three crossings. The inductor is now 10 nH, which gives a worst margin of 65 degrees at ff_cold and changes bandwidth and noise by less than 5 %.

Trip points of unequal fingers
   Gain and load inverters drawn with different finger widths had different trip points, so OUT stood up to 9 mV away from VREF. Every amplifier and replica device is now a 1.5 um NMOS or 0.75 um PMOS finger, and OUT is within 0.1 mV of VREF at every corner.

Well-diode series resistance
   The first whole-receiver eye transient at tt took 20 Newton iterations a time step, and 20 ns of it took 42 s. The operating point also showed a few uA of KCL error at the pixel and a false 12.5 mV between OUT and VREF. ngspice divides the kit's series resistance of the level-3 p-well to deep n-well diode (900 ohm um2) by the unscaled area, so each well diode got picoohms in place of 25 ohm and its inner node was nearly shorted to the pixel. Every deck that holds the core now sets ``rs=900`` on the four well diodes with ``altermod`` before each analysis, which restores the kit's value. The eye run then takes 80 s, and the artefacts are gone.

Transimpedance margin
   The first cut met the transimpedance row by 1.5 dB at ff_cold (73.5 dBohm) with 67 % to spare on bandwidth. RF is now a 1.41 um res_high_po strip 39 um long (9.3 kohm) and CF the smallest MIM (1 um square, 2 fF). On the schematic this gives 76.9 dBohm at ff_cold, 551 MHz at ss_hot, 78.5 nA of noise at ss_hot and at least 73.8 degrees of loop margin with one crossing, against 73.5 dBohm, 593 MHz, 88 nA and 76.9 degrees before. A 2 fF step in CF moves the ss_hot bandwidth by about 65 MHz, and 4 fF fell to 423 MHz.

VPB under steady light
   The diode-connected VPB replica, three fingers a side at one to one, could source little more than its own standing current (97 uA at tt). With 100 uA on each unselected pixel VPB fell 0.54 V below TIN at tt on the extracted core, and the 6 um shunt alone dropped 51 to 57 mV at ss_hot. A larger replica at stage 1's 16 to 11 ratio sources current only as its NMOS turns off, so it must stand above the 300 uA that it supplies. At twice the VREF replica (32 NMOS and 22 PMOS fingers) it draws 0.78 mA at tt and still falls 49 mV at ss_hot with 300 uA, and holding the fall to 22 mV takes four times the replica and 1.56 mA at tt (replica alone, against VREF). VPB is now a regulator on VREF. An NMOS pair with a PMOS mirror drives a PMOS pass device, the tail is one VREF replica finger, and the sink at VPB is a six-finger NMOS diode. The shunt is 12 um in two fingers. On the extracted core VPB stands within 1.6 mV of TIN in the dark, and with 100 uA on each unselected pixel every one of them stays within 33 mV of TIN at every corner. The regulator adds 0.06 mA at tt.

Regulator loop gain
   The first regulator had its pair at 0.15 um and its loads at 0.35 um, two tail fingers and a 0.5 pF Miller capacitor. Its loop gain was 27 to 40 dB, so VPB fell a further 35 to 47 mV when it sourced 300 uA, and it kept 37 degrees of margin at tt in the dark, where the pass device's small current puts the output pole lowest (regulator alone, loop broken at the input gate). The pair is now 0.5 um long, the loads 1 um and the tail one finger, which holds the fall at 300 uA to 4 to 9 mV.

Supply ripple through VPB
   With the Miller capacitor from the pass gate to VPB, the pass gate followed VDD through the mirror and the capacitor carried that ripple onto VPB. VPB moved 0.15 to 0.26 V/V at 100 MHz and lagged TIN by about 50 degrees, and through the off shunt and series switches it reached the input. The psrr bench read 5.04 nA/mV at ff_hot on the extracted core against the row's 4. The capacitor, now 0.5 pF, returns the pass gate to VDD, so the gate drive stays constant under ripple, and the sink is a diode at VPB, whose conductance sets the second pole. VPB moves 0.04 to 0.05 V/V, the regulator keeps at least 77 degrees at every corner in the dark and at 300 uA, and psrr reads 3.48 nA/mV at ff_hot and 3.42 at tt. Isolation rose by 0.6 to 3 dB with the quieter VPB.

Regulator tail headroom
   The regulator's tail (xntl), one 1.5 um replica finger with its gate on VREF, ran 36 mV inside Vdsat at ff_hot (Vds 142 mV against 178 mV, make headroom on the schematic at commit d6d1b0f) and kept only 31 to 38 mV at tt, ss_hot and ff_cold. Its gate is tied to VREF, so only its own current and the pair's gate drop set its drain. A half-width tail alone brought ff_hot to 16 mV, a pair twice as wide on top of it to 47 mV, and a shorter pair (0.25 or 0.35 um) gained nothing, because the LVT threshold rises at short lengths. A standard-threshold tail was dropped, because its current fell to 0.7 uA at ss_cold. The tail is now half a finger (0.75 um, 6 uA at tt) under a pair three times as wide (18 um in 12 fingers, still 0.5 um long), which leaves the tail at least 64 mV above Vdsat at every locked and crossed corner (ff_hot and ff_hot_slow_passives). The lower current costs the loop some gain, so VPB falls about 11 mV at ss_hot with 100 uA on each unselected pixel, against 9 mV before, and stands within 1.8 mV of VREF in the dark (schematic). On the extracted core the worst unselected pixel stands 36.2 mV from TIN at ss_hot with 100 uA on each (32.3 mV before) and isolation falls from 44.8 to 44.4 dB (isolation bench, commit 660e332 against 096a14f). The wider pair moved the regulator's pass device and every amplifier column about 10 um to the right, and the core is now 124 um wide.

Limiter and offset loop
-----------------------

Stage-1 common mode
   With plain resistor loads to VSS, the stage-1 output common mode moved with the resistor corner. Stage 2's tail was starved at ss_cold (the limiter lost 47 dB with a 0.85 V input), and the stage-1 pair left saturation at the hot corners. The loads now return through an NMOS and a PMOS diode in parallel, whose voltage falls with temperature, and the pair's n-well is tied to VDD.

Miller capacitance of stage 2
   About 13 fF of gate-drain overlap, multiplied by stage 2's gain, held the stage-1 pole near 1 GHz. Two 8 fF MIM capacitors cross-coupled from each stage-2 gate to the opposite drain cancel most of it, which took the limiter alone from 0.86 to 1.34 GHz.

Transconductor headroom
   A standard-threshold transconductor pair with its gates at the output common mode starved its tail at ss_hot, and the return sources then pushed their excess into the stage-1 loads. Stage-1 outputs rose to 1.27 V and the limiter lost 9 dB. At the ff corners the pair's drains went into triode. The pair was made LVT with a 4 Mohm leg to VSS that put its gates at 0.8 of the output common mode, and its tail wider. The legs were removed later (section Offset loop). A folded transconductor was tried and dropped, because its PMOS mirror's mismatch referred to about 8 mV at 3 sigma and it had no headroom at ss_cold.

End-lumped resistor capacitance
   The kit's res_high_po model puts half of its substrate capacitance at each end, which with one 1 Mohm strip put about 20 fF on each limiter output. Each sense resistor is now eight 125 kohm segments.

Offset with a poorly matched core
   With an earlier TIA cut (OUT less VREF at 11.4 mV sigma) the offset row read 19.75 mV at 3 sigma. The matched-finger core (3.7 mV sigma) brought it to 9.7 mV.

Device limits
   nfet_01v8_lvt wider than 100 um in one instance has no model bin ("could not find a valid modelname"), so wide devices are split. A subcircuit parameter named ``ln`` clashes with ngspice's logarithm.

Gain lost at the fast corners
   The first limiter lost gain at the fast corners (16.8 dB at ff_hot against the plan's 23 dB), because its resistor loads follow the resistor corner while its tails are fixed mirror currents. Stage 2 now takes, beside its 50 uA reference, a current set by VDD across a 4.3 kohm res_high_po, which rises with the supply and as the resistors fall. The current passes an LVT PMOS in triode whose gate is the stage-1 mirror line, so it stops at power-down. A resistor from VDD into the stage-2 tail node was tried first and lowered the pair current instead, because current added at the tail only feeds the mirror.

Offset tail starved at ss_hot
   With a lower output common mode, the standard-threshold offset tail sat at 85 to 90 mV, in triode. The return sources then pushed about 70 uA a side into the stage-1 loads and the stage-1 pair left saturation (17.6 dB at ss_hot). The offset loop's mirrors are now LVT with L = 1 um for both the tail units and the return sources, which brought the mismatch between return and tail currents from 40 to 77 uA down to -10 to +25 uA a side.

Over-neutralization
   24 fF neutralization capacitors peaked the limiter by 1.7 to 2.1 dB at tt and ss_hot. They are 22 fF, which leaves 0.7 dB at ss_cold.

High-pass corner at ff_cold
   Once the offset loop's gain rose, its corner at ff_cold read 273 kHz against the plan's 250 kHz. The floating capacitor was raised to 18.6 pF, which gave 233 kHz. The loop now has 12.3 pF behind 2 Mohm (section Offset loop).

Power-down leakage into the bias
   Level-shift legs tied to the offset loop's bias diode, tried to raise the transconductor's gates at ss_hot, fed about 0.4 uA into that diode at power-down, and the tail mirror multiplied it to 7.8 uA at tt. The legs returned to VSS until they were removed (section Offset loop).

Drain headroom
   The operating point of the schematic in the dark, taken at the locked and the crossed corners, put the stage-1 pair 3 mV short of saturation at ff_hot and 147 mV short at ff with high passives, 1.98 V and 125 C. The tails of the output diodes and of the section's feedback pair sat 124 and 81 mV below their saturation voltage at ss with low passives, and the stage-2 tail 22 mV below it. The pair's threshold falls to 0.2 V at ff_hot, so its drain room is set by the stage-1 output level, which follows the resistor corner and which the 0.5 um tail mirror raised further by letting the tail run from 0.37 mA at ss_cold to 0.66 mA at ff_hot. Stage 2 needs that same level for its gate drive and its tail. The narrow output diodes and feedback pair needed about 0.95 V of gate drive below the output level.

   The stage-1 mirror is now 1 um long, which holds the tail at 0.46 to 0.61 mA, and the stage-1 loads are 1.22 kohm in place of 1.62 kohm. The stage-2 pair is 88 um wide with 45 fF of neutralization, and the stage-2 mirror units are four 96 um devices at 0.35 um, whose saturation voltage is 0.05 to 0.09 V. A 0.15 um stage-2 pair would have lowered its gate drive further, but it cost 55 MHz of chain bandwidth at ff_hot and 0.7 dB of gain. The output diodes and the feedback pair are 0.5 um long, whose threshold is about 90 mV below that of the 0.15 um devices, and run at three eighths of a unit. The output resistors are 3.3 kohm in place of 3.7 kohm, which lifts the output level just enough for their tails, because the offset loop's pair, whose gates sit at the output level and whose drains sit on the stage-1 outputs, has no margin at ff_hot with 2.8 kohm. The PMOS load diode is 0.5 um long and 300 um wide, because at 0.35 um its low threshold left it 43 mV above saturation at ff_hot. Every limiter device now keeps at least 56 mV at every locked and crossed corner.

   A first resize ran the output diodes and the feedback pair at an eighth of a unit, which kept their conductance with a gate drive 0.2 V lower. Their tails then took little of the output and stage-2 swing, the swing grew by about 40 %, and the eye closed to 0.65 UI at ss_cold and 0.83 UI at tt.

   In the model bench at the locked corners (extracted core and blocks, the limiter as schematic, commit 3231f2e against 2fe3925), the limiter's gain moved from 27.4, 24.4, 28.6, 28.8 and 21.8 dB (tt, ss_hot, ss_cold, ff_cold, ff_hot) to 27.8, 25.8, 29.0, 28.4 and 23.6 dB, the chain bandwidth from 527, 374, 583, 545 and 452 MHz to 571, 397, 604, 584 and 457 MHz, and the sensitivity from 1.593, 1.593, 1.736, 1.490 and 1.958 uA pp to 1.570, 1.544, 1.794, 1.499 and 1.780 uA pp. The fitted pair of section poles moved from 792, 519, 674, 1202 and 929 MHz with Q of 0.82 to 1.22 to 682, 448, 587, 1051 and 782 MHz with Q of 0.95 to 1.51.

Offset loop
-----------

The loop senses OUTP and OUTN through two 2 Mohm strings of 0.35 um res_high_po (sixteen 125 kohm segments each) into one floating 12.3 pF MIM between fp and fn. fp and fn drive an LVT NMOS pair of 60/0.3 um with its gates at the output common mode. An 800 uA tail sinks the pair's current, and two 40/1 um PMOS sources return 400 uA to each stage-1 output, so the stage-1 loads carry only the loop's correction. The loop's high-pass corner is its DC gain times the pole of the strings against the MIM, 240 kHz at ff_cold.

Level shift removed
   The former loop put fp and fn at 0.9 of the output common mode through two 9 Mohm legs to VSS. The legs kept the pair's drains in saturation at ff_hot with an earlier limiter whose outputs reached 1.54 V, and they made the loop's resistors 20 Mohm (about 57,000 squares, 20 mm of strip) beside an 18.6 pF MIM, about three times the drawn core. On the present limiter the pair keeps 242 mV of Vds above Vdsat at ff_hot with its gates at the output common mode, against 347 mV with the legs, and its tail gains 86 mV at ss_hot. Without the legs the strings carry no current, so their mismatch adds no offset, and the loop gain rises (50.9 against 44.6 at tt), because the sensed difference is no longer divided by 0.9 and the wider returns load the stage-1 outputs less.

   The operating point also showed the 20/1 um return sources in triode at ss_hot (Vds 70 mV below Vdsat), which the legs did not touch. The returns are now 40/1 um, and their diode is 5.3 um wide, 1 to 7.55 in place of 1 to 8. The ratio sets the stage-1 level, which trades the limiter's stage-1 pair at ff_hot against its stage-2 tail at ss_cold. A 5.2 um diode put 21 uA more into each stage-1 load at ff_hot than the pair drew and took 10 mV from the stage-1 pair there, and a 5.4 um diode took 43 mV from the stage-2 tail at ss_cold. With 5.3 um the returns carry 3 % more than the pair at ff_hot and 3 % less at ss_cold. The stage-1 level is 0.880 V at ff_hot against 0.884 V before, and 0.944 V at ss_cold against 0.983 V, which leaves the stage-2 tail 87 mV above Vdsat there against 119 mV (schematic operating point). The junction areas in the netlist are those of the drawn fingers, whose shared drains put less diffusion on s1p and s1n than single-finger values would, so the chain's bandwidth did not fall with the wider returns.

Resistance against capacitance
   Once the legs are gone the corner depends on the strings' resistance times the MIM. At a strip pitch of 0.85 um, one megaohm in each string takes about 1,700 um2 and each picofarad of MIM about 500 um2. The strings are drawn under the MIM, so the block's area is the MIM's as long as the strings fit under it, which holds up to about 2.5 Mohm against 9.8 pF (4,900 um2 of MIM against 6,150). 2 Mohm against 12.3 pF was kept, because the common mode of fp and fn settles through the strings at start-up: the start-up row reads 0.81 us at worst with 2 Mohm and 0.48 us with 1 Mohm. Magic's rules and the KLayout deck that signoff runs allow poly, li and metal1 under a MIM, but the kit's other KLayout deck flags their edges there (capm.10). Beside the MIM the strings would add about 3,400 um2.

Other transconductors
   A standard-threshold NMOS pair in the chosen loop (same sizes) leaves its tail 79 mV above Vdsat at ss_hot, against 167 mV for LVT, and reads -7.3 and +5.6 mV of offset at 3 sigma against -7.4 and +6.4 mV. LVT was kept for the tail's margin at the slow hot corner. An LVT PMOS pair would need its gates well below the output common mode: the limiter's own LVT PMOS pair, with its gates near 0.75 V, leaves its tail 49 mV at ss_cold, and the output common mode is 1.05 V there. Its VT mismatch coefficient is also twice the NMOS's, so the same offset would take four times the gate area. A smaller MIM behind a lower-gm transconductor can save at most a quarter of the MIM (about 1,500 um2), because the loop gain at ff_hot is 27 against the plan's 20 and the plan asks for twice stage 1's gm (4.2 mS at ss_hot against the pair's 4.7 mS). Neither was simulated.

The candidates are compared below. Areas are estimates except the drawn one (signoff's bounding box). Offsets are the row's 3 sigma about the mean over 50 fixed-seed samples at tt. Over the 10 samples that CI runs, the chosen loop reads -7.4 and +6.2 mV and the former one -9.2 and +8.8 mV. Start-up, loop margin and corner are the worst over the five locked corners, from the startup, offset_loop and dc_loop testbenches with the extracted core and the other blocks as schematics. Headroom is the least Vds less Vdsat at the five locked corners for the pair, the tail and the returns, from an operating point on the schematic with ``signoff sim --schematic``. The runs are scratch runs under ``build/osl`` of a working copy at commit f38cedb with the netlist of each candidate.

.. list-table:: Offset loop candidates
   :header-rows: 1

   * - Candidate
     - Area, um2
     - Offset at 3 sigma, mV
     - Start-up, us
     - Loop margin, deg
     - Corner at ff_cold, kHz (with the steady-light loop at 2 uA)
     - Pair, tail, returns, mV
   * - 9 Mohm legs, 1 Mohm strings, 18.6 pF, returns 20/1 um (former)
     - about 29,000, or 19,000 with half the strip under the MIM
     - -8.3, +7.2
     - 0.85
     - 90.3
     - 317 (322)
     - 347, 81, -70
   * - No legs, 1 Mohm strings, 18.6 pF, returns 40/1 um
     - about 11,000 with the strings under the MIM
     - -7.4, +6.2
     - 0.48
     - 90.1
     - 318 (323)
     - 242, 167, 124
   * - No legs, 2 Mohm strings under 12.3 pF, returns 40/1 um (chosen)
     - 8,207 drawn
     - -7.4, +6.4
     - 0.81
     - 88.8
     - 240 (238)
     - 242, 167, 124
   * - As chosen with a standard-threshold pair
     - 8,207
     - -7.3, +5.6
     - not run
     - 88.9
     - 236
     - 369, 79, 106

The chosen loop at each corner, from the same runs (run ``build/osl/fin3``), is below. The offset is that of the nominal operating point. Against the fresh-clone sign-off run at commit e65c8ed, before this change, the chain's bandwidth moved by -0.4 to +1.2 %, the noise rose by at most 0.4 % and the model's sensitivity moved by -1.5 to +0.3 %. The worst eye height is 242.7 mV at ff_hot (242.75 before) and the worst eye width 0.944 UI at ss_cold (0.949 before).

.. list-table:: Chosen offset loop at each corner (extracted core, other blocks as schematics)
   :header-rows: 1

   * - Figure (testbench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Output offset, mV (offset)
     - 0.09
     - 0.11
     - 0.02
     - 0.06
     - -0.86
   * - Loop gain (offset_loop)
     - 50.9
     - 36.4
     - 68.3
     - 57.4
     - 27.0
   * - Loop margin, deg (offset_loop)
     - 89.7
     - 90.5
     - 88.8
     - 89.6
     - 91.5
   * - High-pass corner, kHz (offset_loop)
     - 162
     - 89
     - 182
     - 240
     - 104
   * - Corner with the steady-light loop at 2 uA, kHz (dc_loop)
     - 155
     - 77
     - 175
     - 238
     - 96
   * - Start-up, us (startup)
     - 0.67
     - 0.77
     - 0.60
     - 0.60
     - 0.81
   * - Ready time, us (startup)
     - 1.02
     - 0.97
     - 2.59
     - 1.20
     - 3.94
   * - Recovery, mV (recovery)
     - 1.92
     - 3.46
     - 1.39
     - 1.79
     - 5.17
   * - Chain bandwidth, MHz (chain_ac)
     - 546
     - 381
     - 601
     - 571
     - 466
   * - Input noise, nA rms (noise)
     - 71.1
     - 106.9
     - 78.7
     - 54.0
     - 82.9
   * - Eye height, mV (eye)
     - 518
     - 432
     - 560
     - 491
     - 243
   * - Eye width, UI (eye)
     - 0.994
     - 0.989
     - 0.944
     - 0.995
     - 0.996
   * - Sensitivity, uA pp (model)
     - 1.645
     - 1.623
     - 1.798
     - 1.550
     - 1.991
   * - Model bandwidth error, % (model)
     - 1.89
     - 1.87
     - 1.62
     - 2.87
     - 0.33
   * - Pair, tail, returns Vds - Vdsat, mV (schematic operating point)
     - 454, 261, 361
     - 467, 167, 124
     - 556, 205, 294
     - 397, 355, 602
     - 242, 321, 490

At commit fc1dca5, where every receiver bench simulates the canceller extracted as well (run ``build/osl/head``), the same testbenches meet every row they hold at the five locked corners. The offset reads -7.7 and +7.2 mV at 3 sigma over 50 samples (-6.9 and +6.0 mV over 10), the loop margin is at least 88.8 degrees, the start-up row 0.76 us and the recovery row 4.92 mV. The canceller's loop keeps 47.7 degrees at 2 uA at ss_hot, and the corner that the data sees at ff_cold is 239 kHz at 2 uA and 186 kHz at 100 uA. The chain keeps 379 MHz at ss_hot, the noise is 108.6 nA at ss_hot, the eye is at least 242.7 mV and 0.944 UI (239.3 mV and 0.949 UI on 100 uA of steady light), and the model gives at most 1.994 uA pp (3.11 on 100 uA) with a bandwidth error of at most 2.83 %.

``make headroom`` at commit 553436e, on the schematic, gives the same margins, and over the six crossed corners as well every device of the block keeps at least 124 mV (the returns at ss_hot). The pair keeps 242 mV at ff_hot and the tail 167 mV at ss_hot.

Start-up and recovery
   The ready time after the release of PWDN, which no row judges, rose from 2.28 to 2.59 us at ss_cold and from 3.72 to 3.94 us at ff_hot with the slower loop. The start-up row reads 0.81 us at worst and the recovery row 5.17 mV.

Planted fault too weak
   The planted fault that shrinks the MIM to a hundredth of its area was caught by the sensitivity row before this change. With 2 Mohm against 12.3 pF the same slip moved the model's sensitivity only to 2.04 to 2.99 uA pp, inside the row's 3 uA. With the MIM at a thousandth of its area (2.48 um sides) the corner moves to 7 to 15 MHz on the schematic, and the model reads 3.43 to 4.72 uA pp at four corners (2.56 at ss_hot).

Drawn core
----------

Pixel wires coupled to each other
   The first drawn core ran the four PIX wires from the switch array to the bias resistors as parallel metal2 tracks 0.6 um apart. Extraction gave 4.3 fF between neighbours, which injects an unselected pixel's current straight into the selected one, and isolation fell to 36.9 dB at ss_hot. Grounded metal2 lines between the tracks, tied to VSS on metal4, removed that coupling, and isolation came back to 41.1 dB.

Switch wiring coupled to sum
   With the tracks shielded, isolation was still 41.1 dB at ss_hot against 46.3 dB on the schematic. The switch array's own wiring added 1.21 fF from each pixel to SUM and 1.64 fF from VPB to SUM, and an unselected pixel's current reaches SUM both ways, directly and through its shunt switch into VPB. The SUM strap now has grounded li and metal1 lines on both sides, the series switch takes the shunt drain as its left pixel strip, and the VPB bus runs below the wells behind a grounded metal2 line. Extraction gives 0.07 to 0.09 fF from pixel to SUM and 0.06 fF from VPB to SUM, and isolation is 43.7 dB at ss_hot. The pixel-side contacts moved 0.24 um away from the gates, which adds an estimated 4 ohm to the switch. Magic extracts no diffusion resistance, so no simulation carries that.

Crossing pixel routes
   All four PIX routes on metal3 shorted the pixels together in LVS, because the legs down from the switch pins and up to the resistor chains cross the other tracks whatever their order. The tracks are on metal2 and the legs on metal3.

Vias stacked twice on the capacitor pads
   The capacitor row's pads already carry their own via2 arrays. A second array placed over them by the top level merged into vias longer than 0.2 um and too close together, which the kit's KLayout deck flagged (via2.1a_b, via2.2) and Magic did not. The top level now lands metal3 on those pads without vias.

Switch resistance on the extracted core
   The drop across the selected switch at 10 MHz reads 501 ohm at ss_hot with the extracted core, against 490 ohm on the schematic and the plan's 500 ohm. Written as two single-finger devices, as the extraction lists it, the schematic gives 493 ohm. The remaining 8 ohm was not traced, and the budget stands open.

Eye transient with the extracted core
   The core grows from 27 to about 230 MOS once every finger is its own device, and the tt eye transient took 7.3 CPU minutes with a 10 ps maximum step. With a 20 ps maximum step it takes 3.7 minutes and the eye reads 446.31 mV and 0.9881 UI against 446.34 mV and 0.9882 UI.

Supply rejection
----------------

Supply ripple through the trip point
   The released core let 1 mV of VDD ripple at 100 MHz equal 16.1 to 23.2 nA of photocurrent (psrr bench, extracted core), against the 4 nA that the supply-rejection row allows. The inverter trip point moves with VDD by 0.17 to 0.22 V/V, so TIN and the 0.4 pF of pixel, well and wiring behind it must follow, and the charge comes through RF. A capacitor from VDD to TIN supplies that charge, but the capacitance needed is the input capacitance times k/(1 - k), where k is the trip point's supply slope, and k spreads by 12 % over the corners. With ideal capacitors on the schematic the best value per corner was 31 fF at ff_cold and tt, 42 fF at ss_hot and 46 to 47 fF at ff_hot and ss_cold. One MIM of any size left at least 4.17 nA/mV at some corner, and moving part of VREF's MIM to VDD traded tt against ff_hot without lowering the worst (4.18 nA/mV). A diode-loaded replica stage driving a coupling capacitor from an amplified copy of the trip point's ripple did not track either, because its own gain ran from 0.68 at ff_cold to 1.08 at ss_cold. A longer stage-1 PMOS lowered k but added gate capacitance to VDD with a spread of its own.

   The fix weakens the PMOS of stage 1 and of the VREF replica to 11 fingers against 16 NMOS fingers. TIN's supply slope is set mostly by stage 1 (stage 2 enters with the opposite sign through stage 1's gain), so this lowers k at TIN and narrows its spread. A 3.9 um by 4.14 um MIM from VDD to TIN, sized on the extracted core, then supplies the charge. The fingers and the MIM were chosen together on the extraction: each variant's best MIM length was fitted from three layouts, and the worst over the corners was 3.96 nA/mV with 12 PMOS fingers and a 4 finger load, 3.51 with 11 fingers, and 3.42 with 10 fingers and a 6 finger load. Extraction gives 3.53 nA/mV at tt, 3.49 at ff_hot, 3.45 at ff_cold, 2.72 at ss_cold and 0.30 at ss_hot, and the schematic gives at most 3.72. The weaker first stage and the MIM raise the input noise at ss_hot from 88.4 to 100.7 nA and lower the ff_hot bandwidth from 507 to 476 MHz. The lower trip point also leaves VPB, whose replica kept the one-to-one ratio, 13 to 36 mV above TIN, which is listed as open.

Coupling MIM with the drawn canceller
   Once the canceller was simulated extracted, its 11.4 fF of wiring on TIN moved the balance that the coupling MIM strikes, and the psrr row read 4.10 nA/mV at ss_cold and 3.43 at tt (psrr bench at commit 096a14f, extracted core and canceller). The wider VPB regulator then lengthened the TIN line along the channel by about 10 um, and ss_cold read 4.19. The MIM was refitted on the extraction: at 4.14 um long it gave 3.35 at tt and 4.19 at ss_cold, at 4.30 um 4.02 and 3.42. It is now 3.9 um by 4.23 um (33 fF), which gives 3.73 at tt, 0.13 at ss_hot, 3.75 at ss_cold, 3.58 at ff_cold and 3.36 at ff_hot at commit 660e332, and 3.86, 0.13, 3.73, 3.77 and 3.37 once the canceller's integrator was resized (commit 6f451ff).

Low supply
----------

Ringing during the supply ramp
   While VDD ramps from 0 V to its corner's value in 1 us, OUT rings at tt, ss_hot, ss_cold and ff_cold with up to 0.38 V peak to peak, and OUTP - OUTN follows. The TIA loop is unstable over that part of the ramp. The core's gain from TIN to OUT, with the loop broken, is set by finger ratios and moves by at most 1.8 dB between 1.8 and 0.9 V at any corner, but its bandwidth falls with the inverters' overdrive. At ss_cold it is 741 MHz at 1.62 V, 488 MHz at 1.5 V, 306 MHz at 1.4 V and 164 MHz at 1.3 V. While the core is fast, the loop's 0 dB crossing is set by that gain, RF and the input capacitance, at 420 to 500 MHz. As VDD falls, the stage poles pass below the crossing and the phase there passes -180 degrees. ss_cold, whose thresholds are the highest, loses its margin at the highest supply. At ff_hot the poles stay above the crossing, the loop keeps 2.5 degrees at 0.8 V, and OUT does not ring.

   The margin of the worst pixel (PIX0 at every corner and supply, within 0.3 degrees of the others) and its crossing are below.

   .. list-table:: TIA loop margin in degrees, with its crossing in MHz
      :header-rows: 1

      * - Corner
        - 1.3 V
        - 1.35 V
        - 1.4 V
        - 1.45 V
        - 1.5 V
      * - tt
        - 41.7 (726)
        - 62.4 (628)
        - 72.0 (543)
        - 74.4 (508)
        - 75.4 (496)
      * - ss_hot
        - 39.1 (595)
        - 54.6 (551)
        - 64.9 (500)
        - 69.7 (466)
        - 71.9 (450)
      * - ss_cold
        - -23.3 (446)
        - -8.0 (533)
        - 14.5 (586)
        - 40.9 (560)
        - 57.0 (501)
      * - ff_cold
        - 64.4 (781)
        - 81.4 (585)
        - 82.2 (521)
        - 81.9 (506)
        - 82.1 (502)
      * - ff_hot
        - 86.1 (429)
        - 85.5 (418)
        - 85.1 (415)
        - 85.0 (414)
        - 85.1 (415)

   The ringing in the start-up waveform ends 0.02 to 0.04 V above the supply where the margin crosses zero. Its frequency rises with VDD as the loop's does, and lies 1 to 5 % below the frequency at which the loop's phase reaches -180 degrees at the same supply.

   .. list-table:: Loop against the ramp's ringing
      :header-rows: 1

      * - Corner
        - Loop unstable below, V
        - Ringing, V
        - Largest, V pp
        - Ringing frequency, MHz
        - Loop at -180 degrees, MHz
        - Crossing, MHz
      * - tt
        - 1.19
        - 0.79 to 1.22
        - 0.34
        - 571 at 1.15 V
        - 597
        - 655
      * - ss_hot
        - 1.16
        - 0.71 to 1.20
        - 0.38
        - 511 at 1.15 V
        - 535
        - 553
      * - ss_cold
        - 1.37
        - 1.05 to 1.39
        - 0.31
        - 483 at 1.35 V
        - 489
        - 533
      * - ff_cold
        - 1.15
        - 0.86 to 1.17
        - 0.25
        - 630 at 1.1 V
        - 664
        - 737
      * - ff_hot
        - none down to 0.8
        - none
        -
        -
        -
        -

   No change is needed inside the supply range. At 1.62 V the loop keeps 66.8 degrees at ss_cold, its worst corner, and it keeps 45 degrees down to about 1.46 V. The ringing ends before VDD reaches 1.4 V at every corner, before the supply enters its range, and the start-up row, which is timed from the end of the ramp, is met. The row tia_phase_margin_low_supply holds 45 degrees at 1.5 V for every pixel and corner, so a change that moves this edge toward the supply range fails it.

   Every figure is from the extracted core with the other blocks as schematics, at commit 28f2952. The margins and crossings come from ``signoff sim signoff/borlume.toml tia_loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2``, once with ``--at vdd=1.2,1.25,1.3,1.35,1.4,1.45,1.5 --at sel=0,1,2,3`` and once with ``--at vdd=0.8,0.85,0.9,0.95,1.0,1.05,1.1,1.15 --at sel=0``. The unstable supply is interpolated between the 0.05 V steps. The core's gain and bandwidth and the loop's -180 degree frequency come from a scratch copy of the tia_loop bench that also probes n1, n2 and OUT, and the ringing from a scratch copy of the start-up bench's first event that saves OUT and VDD every 10 ps. Neither scratch bench is committed. The ringing is taken where OUT moves by more than 30 mV peak to peak in 10 ns with at least three cycles, and its frequency from the zero crossings over 20 ns.

Sensitivity
-----------

Noise above the band
   The released receiver's sensitivity was set by noise above 500 MHz. At ss_hot the chain's output noise referred to the input was 0.148 uA rms over the whole band, against 0.090 uA over the noise row's 1 to 500 MHz, because the chain reached 549 to 765 MHz and the amplifier's voltage noise on the input capacitance rises with frequency. A lone real pole cannot cut it, because its noise bandwidth is pi/2 times its 3 dB bandwidth (the model sweep's best lone pole, 1000 MHz, gave 2.04 uA pp at ss_hot and 338 MHz at ff with high passives). The model now prints its noise bandwidth and the chain's beside its 3 dB bandwidth.

Band limit against the slow-passive corner
   A MIM of 150 fF on each limiter stage-1 output brought the released core to 1.82 to 1.93 uA pp at the locked corners and 2.52 at the crossed ones, with 352 MHz at ff with high passives, 1.98 V and 125 C. That pole follows the stage-1 pair's output resistance, which is low at that corner because the pair is in triode there, so it slows least where the TIA is slowest. Caps on the stage-2 outputs as well slowed the limiter 2.2 times at that corner against 1.9 times at tt, because the stage-2 pole follows the poly loads and the MIM corner, and were dropped. On the supply-repaired core, whose input MIM and weaker first stage cost about 6 % of bandwidth and noise, the same 150 fF left 326 MHz at ff with high passives and 2.12 uA pp at ff_hot. A larger series inductor gained only 1.4 % of bandwidth per 10 nH there.

   RF was then shortened, because the chain's bandwidth at that corner goes as one over RF and the transimpedance had 4.9 dB to spare at ff_cold. Model and chain_ac runs at every locked and crossed corner on the extracted core gave:

   .. list-table:: Band limit and RF, worst figures
      :header-rows: 1

      * - RF strip, limiter MIM
        - Lowest bandwidth, MHz
        - Bandwidth at tt, MHz
        - Worst locked sensitivity, uA pp
        - Worst crossed sensitivity, uA pp
      * - 39 um, 150 fF
        - 326
        - 444
        - 2.12
        - 2.69
      * - 36 um, 150 fF
        - 353
        - 468
        - 2.26
        - 2.87
      * - 35 um, 150 fF
        - 363
        - 477
        - 2.31
        - 2.93
      * - 35 um, 180 fF
        - 357
        - 447
        - 2.25
        - 2.82
      * - 34 um, 200 fF
        - 363
        - 437
        - 2.26
        - 2.83

   With 34 um (8.1 kohm) and 200 fF the crossed sensitivity held with the most margin, but the stretch of 2 uA pp was missed at ff_hot (2.26) and ss_hot (2.06), and the bandwidth stretch at tt (437 MHz). RF stays at 34 um.

Second-order section in the limiter
   The model sweep ranks a flat second-order section whose frequency follows the MOS corner above any RC pole, because it slows at the slow corners, where the noise is highest, and stays fast at ff with high passives, where the TIA is slowest. A first cut added two stages after the limiter, with PMOS diode loads and a feedback pair. The model, which fits the limiter with three poles and a zero, could not follow five poles (fit error 18 to 40 %, bandwidth error 25 to 49 %), and the PMOS diodes set the output level from the PMOS threshold, so it reached 1.54 V at ff_hot. That drove the offset loop's pair into triode and cut stage-1 gain from 4.3 to 1.3 dB.

   The design now builds the section from stage 2 and one new output stage, with resistor loads that keep the output level where the offset loop expects it. Stage 2 runs at half its former current into twice the load, with 50 fF on its outputs for the first pole. The output stage has 370 fF on each output and a pair of narrow NMOS diodes on their own tail, which add conductance for the difference signal only. A narrow feedback pair from the outputs back onto the stage-2 outputs closes a loop whose gain sets most of f0, so f0 follows the MOS corner (656 MHz at tt, 400 MHz at ss_hot, 1051 MHz at ff_cold, 540 MHz at ff with high passives), with Q of 0.72 to 0.89. The stage-1 band-limit caps were removed, which took ff with high passives from 298 to 362 MHz. With the diodes at their 0.42 um minimum width the chain's .noise returned NaN at ff_hot, and they are 0.6 um wide. The locked corners give at most 1.97 uA pp (ff_hot), the crossed corners at most 2.55 uA pp, and the chain keeps 362 MHz at ff with high passives and 565 MHz at tt.

Noise analysis that returned NaN
   With 140 fF on the stage-1 outputs the chain's .noise at ss with low passives returned NaN from the drain-resistance noise of the bias block's power-down clamp (xn_clamp), and the model and the noise bench both lost their value there. The same operating point needed gmin stepping. At 120, 150 and 200 fF it runs clean. The cause in the kit's model was not traced.

Model
-----

Device noise totals that overflowed
   With the offset loop's capacitor at a hundredth of its area (the planted fault), the model bench stopped at ff_hot on a noise total of nan, so the sensitivity row gave no value there and the fault went uncaught although tt, ss_cold and ff_cold read 3.13 to 4.35 uA pp. The nan came from the drain-resistance noise of the limiter's xsw, whose transfer to the output has a notch near 491 MHz in that circuit, where its density falls 18 times in one 1 MHz step. ngspice integrates each device's density as a power law between points, and for a slope steeper than about f to the -39 at that frequency the exponential overflows. The model's chain deck now writes every device's spectrum, and the noise split integrates them with the trapezoid rule on the 1 MHz grid. Its totals agree with ngspice's within 0.05 % where ngspice's are finite (68.85 against 68.87 nA at tt), and the faulted run is caught at four corners.

Limiter bench without the route loads
   The model's first limiter bench held the limiter, offset loop and bias alone, without the top level's estimated route loads on s1p, s1n, outp and outn (8 fF and 10 fF). That limiter kept about 6 % more gain at 1 GHz than the same limiter inside the chain, and the model's bandwidth came out 5 to 7 % above the transistors' at every corner. The bench now carries the same loads, and the error is 1.4 to 3.9 %.

Noise band cut at 479 MHz
   A decade sweep from 1 MHz with 50 points a decade has no point at 500 MHz, and ngspice stops at its last point below the stop frequency, 478.6 MHz. The noise row therefore integrated 1 to 478.6 MHz, and missed about 10 % of the power, because the input-referred density rises with frequency at the top of the band. The model's integral to 500 MHz read 6.7 % above the row, which showed it. The noise bench and the model's chain deck now sweep 500 linear points from 1 to 500 MHz, and the row reads 88.43 nA at ss_hot with the extracted core, against 84.15 nA before.

Pixel admittance by difference
   The pixel node's own admittance was first taken as the node's admittance with SUM held, less 1/Ron. That is the difference of two nearly equal numbers, and it read 931 kohm for the 129 kohm bias chain at tt. The bench now takes it as the node admittance times (1 - H), where H is the pixel's voltage over SUM's with SUM driven, and reads 129.9 kohm.

Input current through the drive capacitor
   With the core's loop opened by a large capacitor from the AC source to TIN, the capacitor's current is the difference of two nearly equal voltages times 1 kF, and it read almost no input capacitance. The core's input current is read through a 0 V source in series with TIN.

Sensitivity at a crossed corner
   At ss with low resistors and capacitors, 1.62 V and 125 C, outside the locked corners, the model's sensitivity reads 3.15 uA pp against 3. The low resistors cut RF to 8.3 kohm and the limiter's gain to 20.1 dB, so the chain has 97.8 dBohm and 677 MHz, and both the offset limit and the noise refer to more input current. The fixes that the model shows (more limiter gain, less limiter bandwidth, a larger RF) each take bandwidth from the opposite crossing, ff with high passives, where the chain already has only 379 MHz. It is listed, not mended. It was mended later by the second-order section in the limiter and the shorter RF (section Sensitivity), and the crossed corners now give at most 2.55 uA pp.

Steady light
------------

Dark current from the integrator's offset
   The first cut of dc_cancel sourced 0.18 to 0.45 uA in the dark. The integrator's mirrors leave about -2 mV of systematic offset, so the loop nulled OUT below its own dark level and turned the source on. xrd2 is now 2 % longer than xrd1, which adds about +2.8 mV. The dark current is 0.04 uA at tt, 0.002 at ss_hot, 0.07 at ff_cold, 0.25 at ss_cold and 0.33 at ff_hot (extracted core). It costs the steady-light loop 2 to 3 degrees at 2 uA (47.8 at ss_hot) and lowers its crossing at 2 uA at ff_hot from 16.4 to 12.7 kHz. A 4 % step (+5.6 mV) held it below 0.01 uA at every corner but ff_hot, where 0.23 uA is the source's leakage with its gate 60 mV below VDD. That step cut the steady-light loop's margin at 2 uA to 44.6 degrees at ss_hot and its crossing at ff_hot to 8.1 kHz, because the offset takes 0.5 to 0.7 uA of the 2 uA away from the source, whose own regulation slows at low current. The source resistors later put under the integrator's mirrors (Monitor mismatch) moved the offset further the same way, and the dark current at the operating point is now below 0.002 uA at every corner but ff_hot (0.045 uA).

Supply ripple under steady light
   With 100 uA of steady light the psrr row reads 11.5 nA/mV at tt, 44 at ss_hot, 48 at ss_cold, 8.6 at ff_cold and 13 at ff_hot. Most of it is not in dc_cancel. With the block replaced in a scratch run by an ideal 100 uA source into TIN, the row still reads 2.8, 18.9, 30.8, 1.0 and 6.3. With the decoder also fed from a quiet supply it reads 2.4 at tt, 2.2 at ss_hot, 2.9 at ss_cold and 10.1 at ff_hot. The selected series switch has its gate at VDD, so the ripple modulates its resistance, and the steady current through it turns that into signal. The repair belongs to the switch's gate drive.

   A divider on the series gates' supply was tried next. The decoder's four true outputs were fed from a node held at VDD through 93 kohm, with 0.45 pF to VDD and 2 pF to VSS, so that the selected gate carried about 0.18 of the ripple, as TIN does. With 100 uA the row went from 45 to 32 nA/mV at ss_hot and from 12.9 to 15.7 at ff_hot, and in the dark it went from 0.59 to 5.9 at ss_hot and from 3.85 to 9.5 at ff_hot. The selected gate's own capacitance to the pixel and SUM is part of the supply coupling that the core's MIM from VDD to TIN balances, so a quiet gate undoes that balance. The divider was not kept, and the row with steady light stands open.

   The block's own share was split on its small-signal terms at tt. At 100 MHz vs moves by 0.16 of the ripple with a 51 degree lag while TIN moves by 0.17 in phase, so the source's drain conductance gives about 5.7 uA/V. The regulation amplifier sees vint, which follows VDD, against vs, which does not, and moves the gate by 0.4 % of the ripple, which gives another 2.9 uA/V. A 12 pF capacitor from vs to VSS in place of 3 pF changed nothing (11.6 nA/mV at tt), because TIN itself moves. A 300 kohm and 0.5 pF filter from vint to the amplifier, returned to vs, cut the gate term to a fifth, and with 20 uA of sinks in place of 80 uA the source's own ripple current at 100 MHz fell from 8.3 to 6.4 uA/V at tt and from 23 to 8.6 at ss_hot. A further 0.6 pF from VDD to vs brought it to 3.6 and 3.7 but raised the dark figure to 4.9 nA/mV at tt and 5.1 at ff_cold, so it was dropped. The filter and the smaller sinks were dropped as well (next entry).

Integrator top in the dark
   In the dark the integrator's output stalls 0.1 to 0.25 V below VDD, where its pull-up (xpo) leaves saturation and meets the pull-down, which still carries about 45 % of its current at the offsets involved. The sinks' dead band across Rs must exceed that. With 20 uA of sinks the source carried 5.8 uA in the dark at tt, and with 50 uA and a regulation amplifier whose pull-up ratio was raised from 2 to 4 it still carried 0.7 uA at ff_hot. Those cuts, with the amplifier filter, also left the steady-light loop 35 to 41 degrees at 2 uA. The 80 uA of sinks therefore stay, and the source still runs in triode at 100 uA at ss_hot (Vds 0.29 V against Vdsat 0.34 V). An integrator whose pull-down turns off in the dark would let the dead band, and with it V(Rs) at 100 uA, shrink by about 0.15 V, which is the headroom that a cascode under the source needs.

Monitor mismatch
   At 20 uA of steady light the IMON error was 6.3 % sigma over 50 samples at tt (3 sigma -19 %). It has three parts of similar size. The regulation amplifiers of the main source and the monitor copy differed by 2.55 mV sigma, against the 56 mV across the copy's Rs (4.6 %). The integrator's input offset was 4.8 mV sigma, and the core's own offset between OUT and VREF is about 4.9 mV sigma. Each is 3.0 % of 20 uA through RF. Enlarging one group at a time put about 3.5 mV of the integrator's offset in its NMOS mirrors, 2.3 mV in its PMOS mirror, 1.7 mV in the pair and 1.7 mV in the source resistors.

   The amplifier's mirror loads and output stage now have four times the area at the same current ratios (loads 32/8, output stage 4/16), and every unit of the integrator's NMOS mirrors has its own 0.75 Mohm source resistor, about three times its 1/gm. The two amplifiers differ by 1.23 mV sigma, and the integrator's offset is 3.7 mV sigma. The IMON error is 4.54 % sigma at 20 uA (3 sigma -14.8 % about a mean of -1.2 %) and 0.94 % at 100 uA, so imon_accuracy_mismatch is still missed. The amplifier change alone gave 5.25 % sigma. The steady-light loop keeps 47.1 degrees at 2 uA at ss_hot and 47.3 at ff_cold. The degeneration moved the integrator's systematic offset by -0.2 to +2.0 mV over the corners (+1.0 mV at tt), so the dark source current fell to below 0.002 uA at every corner but ff_hot (0.045 uA) at the operating point.

   The core's part alone is 3.0 % sigma, so 3.3 % in total leaves about 1.4 % for the integrator and the amplifiers together. The following sizes were tried and not kept:

   - Integrator mirror units of two 4/20 devices in series (the 2/20 shape at four times the area), with the PMOS mirror built the same way. With the amplifier above, the integrator's offset fell to 2.3 mV sigma and the IMON error to 4.35 % sigma, but the loop lost 8 to 9 degrees at 2 uA (39.4 at ss_hot), because the mirror poles moved down. The NMOS stacks alone left 41.2 degrees at ss_hot and the PMOS stacks alone 43.1. The systematic offset also moved by about -3 mV, which a longer xrd2 (561 um) took back.
   - A further factor of four in the amplifier (loads 64/16, pull-down of two 8/16 devices in series) left the difference at 1.19 mV and cost 1.4 degrees. Output devices of two 8/16 in series as well brought the loop to 44.2 degrees at ss_hot.
   - Source resistors of 0.25 Mohm (one 1/gm) left the integrator's offset at 4.2 mV sigma and cost 0.6 degrees, against 1.1 degrees for the present 0.75 Mohm.

   Reaching the target needs a smaller offset in the core, or a regulation amplifier and integrator whose matching can improve without lowering the loop's phase margin.

   The mirror units later went from 2/20 to 4/10 for headroom (Integrator and bias headroom). At the same area their source resistors give a larger share of the degeneration, and the IMON error at 20 uA fell to 4.09 % sigma over 50 samples at tt (-14.49 % and +10.05 % at 3 sigma about a mean of -2.22 %, imon bench at commit 6f451ff, extracted core and canceller). The row is still missed.

Integrator and bias headroom
   Taken where each device is meant to be on (make headroom, schematic, in the dark and at 2, 20 and 100 uA), the integrator and its bias were short. The cascode bias feed xpcb ran 161 mV inside Vdsat at ff_hot_low_supply, because its two 2/20 diodes put the cascode gate at 1.53 to 1.70 V, within 0.1 V of VDD at 1.62 V. The 4/8 tail xt ran 52 mV inside at ss_cold, where the pair's gate drop and the degeneration leave it 0.10 V, and the pair kept only 6 to 12 mV at ff_hot_low_supply, because the 2/20 mirror diodes with their source resistors hold d1 near 0.8 V while the pair's gate drop falls to 0.2 V there. The cascode xn2c kept 35 mV at 100 uA at ss_hot, where vint sits lowest.

   The tail reference xpt, the cascode feed and the tail are now 64/2 in four fingers, which brings their Vdsat from 154 to 40 mV at ss_cold at the same 0.66 uA (tt). A 32/1 tail reached 74 mV but drew 17 % more current at ff_hot through its short channel, and the higher d1 took the pair back to 42 mV. The six mirror units, both cascode diodes and the cascode are 4/10, the same area as 2/20 at four times the width over length, which lowers d1 by about 95 mV and the cascode gate by 185 mV, and the source resistors now give about 2.5 times each unit's 1/gm at tt against 1.8 before. A pair 6 um long gave the tail 62 mV but was not kept, because its smaller area would add to the monitor mismatch. Every device of the integrator and its bias now has at least 51 mV (the tail, at ss_cold with 100 uA). With the canceller extracted and the core drawn as it now is (commit 6f451ff against 096a14f), the steady-light loop keeps 48.0 degrees at 2 uA at ss_hot and 47.8 at ff_cold (47.7 and 47.7 before), IMON reads -1.18 % at 20 uA at tt and -2.14 % at ff_hot (-0.98 and -1.61 before), and the recovery row reads 5.9 mV at ff_hot (4.9 before), because the new mirrors move the integrator's systematic offset up by about 0.4 mV (imon, dc_loop and recovery benches at the locked corners).

   The source units and both regulation amplifiers stay short, for the reason given under Integrator top in the dark. At 100 uA at ss_hot vs sits 0.63 V below VDD, so the source units keep Vds 291 mV against Vdsat 342 mV and the amplifiers' tails, sink units in strong inversion, 364 against 412 mV. At 2 uA vs sits highest, and the amplifiers' pairs keep 36 mV at ss_cold_fast_passives. At 2 uA at ff_hot the source needs so little gate drive that the gate stands within 0.19 V of VDD, 29 to 38 mV inside the Vdsat of the amplifiers' pull-ups. Wider source units would lower their Vdsat but add dark leakage and capacitance on TIN and move the gate still closer to VDD, and a lower-threshold amplifier pair would free its tail at the cost of its drain at 2 uA and of the monitor's matching.

Regulation amplifier headroom
   The regulation amplifiers' tails were given a bias leg of their own at 8/2 and their loads and output devices four times the width over length at the same area. Every amplifier device then kept at least 58 mV, but the canceller loop's margin at 2 uA fell to 45.7 degrees at ff_cold and the dark psrr rose to 3.91 nA/mV at ss_cold (signoff sim, extracted core, canceller and offset loop), and IMON's sigma at 20 uA rose from 4.30 to 4.38 %. The change was not taken. Source units 8 um wide in four fingers kept 76 mV over Vdsat at 100 uA at ss_hot, but their drain capacitance on TIN broke the dark psrr row (5.72 nA/mV at ss_cold), and 6 um kept only 41.5 mV.

Test current under the steady-light loop
   The test-current bench read the injected current as the change of the DC current through RF. With dc_cancel present the loop supplies the injected 10 uA at DC, and RF carried 0.05 uA of it. The bench now reads the current in the inductor branch, through a 0 V source in the harness's inductor, where it enters the TIA whichever path then carries it, and gives 9.97 uA at tt.

Drawn steady-light canceller
----------------------------

Implant gaps between devices
   The first layout drew each device with its own nsdm or psdm, 0.125 um beyond its diffusion, and placed the devices of a row 0.6 um apart. The kit's KLayout deck flagged the 0.35 um gaps between those implants (nsdm.1 and psdm.1, 0.38 um), which Magic did not. Each well group of a row now carries one implant over all its devices.

Wiring capacitance at TIN
   In the first layout TIN's track took whichever lane of its channel came free, between the vs track and the gate tracks, and the extraction gave 14.0 fF of wiring on TIN, 9.9 fF of it to vs. Every fF there adds to the TIA's input capacitance. TIN now takes the lowest lane, next to its own row, with the lane above it left empty, and its track is 0.3 um wide. That gives 11.4 fF, 8.3 fF of it to vs. The rest is in the source units' own strips and risers over their n-well.

Drawn offset loop
-----------------

Tap ring corners
   The first layout's tap rings around the transistor band kept their side contacts 0.3 um from the corners, as the resistor ring does. At the 0.41 um ring width the corner contacts of a side and of the top or bottom row then came closer than 0.17 um, which both Magic and the KLayout deck flagged (licon.2, 16 places). The side contacts now start 0.58 um from the corners.

Estimated wire loads in LVS
   LVS refused the schematic while it still carried the estimated wire capacitors on fp, fn and the tail, because an ideal capacitor cannot be drawn. The block's netlist no longer has them. Together they were 25 fF against the 12.3 pF MIM.

Start-up with the drawn block
   With the extracted block in every receiver bench (commit 553436e, run ``build/osl/head2``), the start-up row reads 1.04 us at ss_hot against 0.76 us with the block's schematic, and the ready time after the release of PWDN, which no row judges, is 3.2 us at tt and 2.7 to 4.2 us at the other corners, against 1.0 us at tt and 0.7 to 4.4 us at the others with the schematic (run ``build/osl/head``). The extraction puts 77 fF from the MIM's bottom plate (fn) to VSS and almost none on fp. The common mode that the outputs carry into both strings at start-up then leaves a difference between fp and fn, which the loop removes only at its own rate. That is the likely cause, and it was not confirmed by a separate run. Two half MIMs with their plates alternated, fp on the top plate of one and fn on the other, would put equal parasitics on both nodes.

Wiring on the stage-1 outputs
   The extraction gives about 20 fF of wiring on each of s1p and s1n: 9 fF to the tail, mostly between the pair's drain and tail strips, 4 fF to VDD, 3 fF to feed, 2 fF between the two parallel buses and 2 fF to fp or fn where their drops cross the buses. Against the block's schematic the chain loses 1.5 to 2.8 % of bandwidth (374 MHz at ss_hot against 379, 526 MHz at tt against 539). The model's sensitivity falls with the band, to at most 1.958 uA pp (ff_hot) against 1.994, and the eye keeps at least 241.6 mV and 0.946 UI. The loop keeps at least 87.3 degrees, its corner at ff_cold is 227 kHz, and over the 10 samples that CI runs the offset reads -8.3 and +6.8 mV at 3 sigma.

Extraction
   Magic extracts the drawn block (64 resistor strips, one 78.4 um MIM and 63 MOS fingers) in 42 s, and signoff's whole check of the block (DRC with both decks, LVS, extraction and the transconductance row at three corners) takes 28 to 35 s of wall time on the shared machine. The extraction adds 0.52 pF of wiring capacitance between fp and fn beside the MIM, which would lower the corner by about 4 %.

Drawn limiter
-------------

Wiring on the section's nodes
   The first layout (commit 7d8c183) drew five rows, every group's strips rising and its gates falling to the channels between them, with every net on more than one track joined on a met3 column at the left edge and the MIMs stacked right of the narrow rows on met4 joints. The extraction gave 91 and 109 fF of wiring on xp and xn, where the schematic had estimated 8 fF, and 67 to 70 fF on s1p and s1n. Most of it lay in long tracks out to the columns and between the columns of the two sides, which stood next to each other. With that block in chain_ac the chain reached 462 MHz at tt and 326 MHz at ss_hot, against 575 and 401 MHz with the schematic, below the 350 MHz that the bw row holds (scratch configuration with the limiter's layout key, runs ``build/limd/chain_drawn`` and ``build/limd/chain_schem``). Each group now faces the channel where its nets meet. The stage-2 and stage-1 rows are flipped, with their gates on top, so that the stage-1 outputs, the stage-2 gates and the stage-1 loads share one channel and the tails meet their sources in another. The MIMs sit over the tail row with their plates rising to the channel above it, each signal net has its own column among its terminals, and its tracks take the lanes next to their row. The extraction now gives 49.8 and 54.7 fF on s1p and s1n, 66.3 and 70.5 fF on xp and xn, and 55.0 and 58.9 fF on outp and outn (commit ed57707). On the schematic as it then was, at tt, 70 fF added on each of xp and xn alone lowers the limiter's bandwidth from 790 to 685 MHz, 50 fF on s1p and s1n to 728 MHz and 60 fF on the outputs to 753 MHz (scratch deck, run ``build/limd/sens/out``), so the section's first pole is the node that matters.

Coupling between the two sides
   A layout that left an empty lane beside every signal track lowered the limiter's bandwidth at tt from 680 to 644 MHz (limiter_gain on the extracted block, runs ``build/limd/gain_ext`` and ``build/limd/gain_ext4``), although the wiring on xp and xn fell. It had put xp beside s1n and xn beside outp (6.5 and 5.1 fF), and those nets move against each other with a stage's gain, so their coupling counts many times over. The positive side's nets (s1p, xp, outp) now take adjacent lanes, then two empty lanes, then the negative side's, and a column is kept at least 4 um from every column of the other side. The bandwidth is then 689 MHz (run ``build/limd/gain_ext_final``).

Risers from both rows of a channel
   With one track for a net that both rows beside a channel reach (the tails between the tail row and the stage-2 row), a riser from the row below could cross a riser from the row above on met1 (tail2 and tail4 at x = 21.3 um). The script checks every pair of risers before it writes the GDS and caught this. Each row now has its own tracks in the channel, and a net on both sides joins on its column.

Column notches
   The met3 columns were 0.5 um wide under via stacks of 0.6 um on tracks 0.9 um apart, which left notches narrower than the met3 spacing (met3.2, 8 places in Magic, 2 in the KLayout deck). The columns are now 0.6 um wide.

MIM spacing
   The MIMs over the tail row were first 1.2 um apart, inside the 1.34 um that Magic wants from a MIM to unrelated met3 (capm.11, 72 places) and the 1.2 um between bottom plates that the KLayout deck checks (capm.2b). They are now 1.7 um apart.

MIM fringe in the extraction
   Magic's extraction of a lone 13.6 um MIM drawn by the shared cap_mim gives 16.2 fF between its plates beside the device itself, whose model already carries a perimeter term (0.19 fF/um at tt, 10.3 fF for that MIM). In the limiter this puts about 16 fF on each output, about 6 fF on xp and xn, and about 6 fF between s1 and x on each side. It is kept as a conservative excess.

Junction areas of the schematic
   The schematic gave every device the junctions of one unshared strip (0.29 um times W on each side), which is twice the drawn drain area wherever two fingers share a drain. It now carries the junction areas and perimeters of the drawn fingers, summed from the extraction. On the schematic alone that widens the chain from 575 to 605 MHz at tt and from 401 to 427 MHz at ss_hot (chain_ac, runs ``build/limd/chain5_schem`` and ``build/limd/chain5_schem_junctions``), and the drawn block's own extraction does not change.

Estimated wire loads in LVS
   As in the offset loop, LVS refuses the estimated wire capacitors of the schematic, so the limiter's netlist no longer has them or the ``wires`` parameter. No netlist passed that parameter to the limiter.

Bias and test injector
----------------------

Common node of the injector pair
   The data side had two switches in series (steering and pair) and the dump side one, so the pair's common node moved 30 mV between data states at the slow corners. The dump side now has a copy of the steering switch, and VDUMP is built from two of the core's own fingers with the core's footer ratio. The step is at most 6.4 mV.

Mirror mismatch
   With 4 um by 2 um mirror units, sigma of the test current was 2 % at ss_cold, and the 3 sigma low end was near 9.25 uA. The units are now 8 um by 4 um, for about 1 % sigma.

Logic leakage at ff_hot
   LVT PMOS in the decoder leaked 3 to 5 uA at ff_hot. All static logic now uses standard devices, whose levels were checked at every corner. The TDATA path stays LVT for its edges.

Testbench pitfalls
   A second ``op`` drops the first run's vectors, so a deck carries values across analyses in ``set`` variables. A ``meas`` of a negative average power is printed as a figure and judged, so the power bench takes its mean from ``integ()`` and prints only the magnitude. In ngspice, ``ac lin 2`` returns a single point, so the isolation bench uses ``ac lin 50``. After a noise analysis the plot names are not predictable, so the model's decks reach the density plot with ``setplot previous``. A vector made by ``let`` from a node voltage is written to a raw file as ``v(name)``. A brace expression with a parenthesised sum inside a B-source (``{a*(1 - p) + b*p}``) did not follow its parameter in ngspice, so the start-up stand-in passes that arithmetic as instance parameters and its B-source reads plain names. The cause is that ngspice pastes a braced expression into a B-source as text, without parentheses around it. The harness's first select move, ``{move - sel}*w``, therefore multiplied only the last term, and SEL read as already moved at time zero. Each select bit is now a parameter of its own, and the B-source reads ``({to} - {from})*w``.
