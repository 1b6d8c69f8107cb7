Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read only the specification and the plan and worked concrete cases through it. A second reading of the plan against the specification added R13 to R15, a review of the first cut added R16 to R22, a review of the plan for the drawn core added R23 to R27, and a review of the first release against cases from use added R28 to R31, and the review of the plan for the second release added R32 to R39. R38 concerns the well diodes once the whole receiver is drawn, and it is not listed until that level exists. Each finding below held for the plan. The fix is now part of the design, except where the row says that it stands open, and the last column names the bench figure or test that covers it. Figures are from the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With a 100 nH inductor and a core gain of 27, the inductor resonates with the core's input capacitance near 1.7 GHz while the loop gain there is 2.5 to 4 with its phase past -180 degrees. The first 0 dB crossing still shows 50 to 90 degrees, so a bench that reads only that crossing passes an unstable loop.
     - The inductor, CF and the core gain are chosen together. The inductor is 10 nH, because 30 nH left 36.9 degrees at tt over three crossings. CF is 8 fF, below the plan's 20 to 40 fF, because a larger CF raises the loop gain where the inductor resonates with the core's input capacitance. The core's DC gain came out at 10 to 16.
     - ``tia_loop.pm_deg``, the worst margin over every 0 dB crossing, with ``tia_loop.n_cross`` beside it, for each pixel at every corner (row tia_phase_margin).
   * - R2
     - serious
     - A tailed NMOS pair at the TIA output level has 0 to 50 mV across its tail at ss_cold, where that level is about 0.63 V.
     - Limiter stage 1 is an LVT PMOS pair with loads to VSS. Stage 2 is an NMOS pair.
     - ``chain_ac.vtail1_mv`` at every corner, and the chain_ac and eye rows at ss_cold.
   * - R3
     - serious
     - Two low-pass capacitors to ground behind 1 Mohm charge their common mode with a time constant of 15 to 27 us at start-up, against the 2 us limit.
     - One floating MIM between the two filtered nodes, so that their common mode follows the limiter outputs.
     - ``startup.t_settle_us`` at every corner, with the release of PWDN in the same bench.
   * - R4
     - serious
     - With the transconductor at 1.5 times the gm of stage 1 the offset loop gain is 15. With a small VREF replica the open-loop offset is already 36 mV at 3 sigma.
     - Loop gain of at least 20 at every corner (20.4 at ff_hot, the lowest), the transconductor's standing current returned by its own sources, the VREF replica built from the TIA's own first-stage fingers.
     - ``offset.vos_mv`` over 50 samples (row offset), ``offset_loop.pm_deg`` and the printed ``offset_loop.loop_gain``.
   * - R5
     - serious
     - The eye transient's operating point takes the photocurrent's first bit, so the offset loop nulls the output at that level and stays off centre for the whole 508 ns run.
     - The photocurrent is a DC source at the pattern's mean plus a zero-mean pattern that starts at zero.
     - The eye rows, and ``tests/test_stimulus.py``, which checks the pattern's mean and its zero start.
   * - R6
     - serious
     - A series switch sized at ss_cold alone reaches 0.9 to 1.1 kohm at ss_hot, and isolation falls to 38.5 dB.
     - A 7 um switch in two fingers, 491 ohm at ss_hot. Its off coupling is 2.0 to 3.0 fF, above the plan's 2.0 fF, but the shunt switch on the unselected pixel holds isolation above 46 dB at every corner.
     - ``isolation.iso_db`` for each pixel at every corner, and ``isolation.ron_ohm``.
   * - R7
     - moderate
     - With 100 nH the input network's damping at ff_cold is 0.49, giving 3.3 dB of peaking after R6's fix.
     - A 10 nH inductor, chosen with the loop. No corner shows peaking above the 10 MHz level.
     - ``chain_ac.peaking_db`` at every corner, and the eye rows.
   * - R8
     - moderate
     - 73 dBohm of TIA and a 20 dB limiter give 93 dBohm at ff_cold, not 96.
     - Limiter gain of at least 23 dB at every corner. Not met yet: the limiter gives 21.6 dB at ss_hot and 20.6 dB at ff_hot, and the chain 94.8 dBohm at ff_hot. The eye at ff_hot is 164 mV against 50 mV, and the stage-2 bias now rises with the supply to hold gain at the fast corners.
     - ``chain_ac.zt_chain_dbohm`` at every corner.
   * - R9
     - moderate
     - Above about 7 uA, a bright unselected pixel at ss_hot pulls its node below VSS through its bias resistor and turns its own series switch on.
     - A shunt switch holds each unselected pixel at VPB.
     - ``isolation.iso_ambient_db``, with 100 uA of DC on every unselected pixel (row isolation_ambient).
   * - R10
     - moderate
     - With the injector's dump side on VDD, the pair's common node moves about 0.45 V between data states and each rising TDATA edge takes 3.6 fC from the input.
     - The dump side sinks its current from VDUMP, a replica of the TIA input level.
     - ``test_current.i_test_ua`` at every corner.
   * - R11
     - moderate
     - A row with a lone maximum fails when its figure is negative, as supply power read from ngspice is.
     - Such figures are printed as magnitudes.
     - The power and test_leakage rows.
   * - R12
     - moderate
     - The noise table counted 26 nA for the switch, where 1 kohm of switch gives 47 nA.
     - R6's switch and the smaller inductor.
     - ``noise.in_rms_na`` at ss_hot.
   * - R13
     - serious
     - The plan sinks the test current from SUM, behind the series switches. A part with a series switch stuck open, or a decoder stuck on one pixel, passes the test-mode check at every SEL code.
     - The injector decodes SEL1:0 itself and steers its data-side current onto the selected PIX node, on the pixel side of its series switch.
     - ``test_current.i_test_ua`` at SEL = 0 to 3 (project row test_current_each_pixel).
   * - R14
     - serious
     - The test-current row runs only nominal corners, where every mirror unit is alike. A 5:1 mirror of 2 um by 1 um units has a 3 sigma error of about 6.6 %, which with a 4 % systematic error puts parts outside 9.2 to 10.8 uA.
     - The mirror units are sized for mismatch.
     - Project row test_current_mismatch, 3 sigma over 50 fixed-seed samples.
   * - R15
     - moderate
     - Each series switch's p-well to deep n-well junction loads its pixel, but the transistor model holds only its source and drain junctions, so no simulation counts it.
     - The kit's p-well to deep n-well diode, with the drawn well's area and perimeter, is placed at every PIX node in the schematic. The extracted core must carry it once, which is checked when the core is drawn.
     - Every bench that includes the TIA core.
   * - R16
     - serious
     - Magic extracts no p-well to deep n-well diode, so four well diodes written inside the core fail LVS against a layout that has none, and the extracted netlist loses about 17 fF on every pixel.
     - The four diodes sit at the wiring level in ``spice/borlume.spice`` (and in the core's own testbench), with the drawn well's area and perimeter (19.49 um2, 19.38 um), so schematic and extracted runs carry each exactly once. The ``altermod`` path follows them.
     - LVS match of the drawn core, and ``tests/test_well_diodes.py``, which counts one diode on each PIX node in what the benches simulate, none in the core's schematic or extraction, and checks the diode's size against the wells in the built GDS.
   * - R17
     - moderate
     - The series inductor barely acts, because the input network's poles are real with 200 to 500 ohm of switch. The specification describes complex poles.
     - Not changed. The chain's bandwidth with the inductor shorted is printed beside the design value at every corner. With the extracted core 10 nH moves it by -0.7 to +3.9 % (495 against 507 MHz at ff_hot). The model finds the inductor's own pole pair complex but at 6 to 10 GHz, where it resonates with about 120 fF at TIN and SUM, while the photodiode sits behind the switch. Over the model sweep, complex input poles below 5 GHz with at least 45 degrees at every corner need 30 nH or more at 9.3 kohm and 2 fF, and then sit at 3.6 to 4.1 GHz and change the sensitivity by under 3 %. The datasheet states that the inductor barely acts in this design.
     - ``chain_ac.bw_no_inductor_mhz`` and ``model.model_bw_no_inductor_mhz`` at every corner, and ``make model-sweep`` (``doc/model_sweep.rst``).
   * - R18
     - moderate
     - A start-up figure that holds each node within 5 % passes a receiver whose offset loop is still 100 mV off differentially.
     - The time after the supply ramp and after PWDN release until OUTP - OUTN stays within 5 mV of its final value is printed as the ready time.
     - ``startup.t_ready_us`` at every corner, and its tests in ``tests/test_startup.py``.
   * - R19
     - moderate
     - The external inductor has a tolerance, but the loop was judged at 10 nH alone.
     - The loop is judged at 7 and 13 nH as well.
     - Project row tia_phase_margin_inductor, each pixel at every corner.
   * - R20
     - minor
     - RF and the limiter's stage-2 bias resistor were res_high_po 1 um wide, a width that the kit does not characterise.
     - RF is 1.41 um wide and the pixel bias resistors 0.35 um. The limiter's stage-2 bias resistor is 1.41 um wide with its value kept.
     - The zt row on the extracted core.
   * - R21
     - moderate
     - The transimpedance row had 1.5 dB of margin at ff_cold while bandwidth had 67 %.
     - RF of 9.3 kohm and CF of 2 fF. With the extracted core the receiver gives at least 76.9 dBohm, at least 507 MHz and 84 nA at ss_hot, with one loop crossing and at least 66.8 degrees.
     - zt, bw and noise rows on the extracted core.
   * - R22
     - minor
     - The offset loop's transconductor puts broadband noise straight onto the stage-1 outputs.
     - No change for the 170 nA limit. With the extracted core at ss_hot the transistor split reads stage-1 NMOS 31.8 %, selected switch 18.8 %, RF 13.5 %, stage-1 NMOS load 9.9 %, the offset loop's pair 6.1 % and stage-2 NMOS 5.7 %. The model's own sources give the core 56.7 %, the switch 20.6 %, RF 13.0 % and the offset loop 6.4 %.
     - ``model.chain_noise_*_pct`` (ngspice's per-device totals grouped by the nets that each device reaches, fingers summed) and ``model.noise_share_*_pct``, printed beside the sensitivity at every corner.
   * - R23
     - serious
     - A layout fault in the configuration of kind models cannot be caught, because drc, lvs and pex do not run there.
     - The layout fault (each switch well's body tap left unconnected) is listed in ``signoff/tia_core.toml`` with ``build = "make layout"`` and ``fails = "lvs"``.
     - That fault, caught in the tia_core run.
   * - R24
     - serious
     - The inductor-tolerance row would judge 10 nH under the names 7 and 13 nH, because the harness's own default wins over a top-level parameter.
     - ``benches/tia_loop.sp`` passes ``lval={lval}`` to the harness and prints the inductance that the run used.
     - ``tia_loop.lval_nh`` in every run of the tia_phase_margin_inductor row.
   * - R25
     - serious
     - The extracted core is flat, its devices are renumbered, and every finger is its own device (about 230 MOS against 27). A model bench that asks a device parameter by its schematic name, or keys the noise split to schematic instances, fails on the extraction at every corner.
     - The model takes every parameter from port and net quantities: the core's gain, input admittance and feedback admittance with TIN driven and FB held, the switch from a 1 uA current between PIX0 and SUM, the pixel and SUM nodes from their driven admittances, the limiter from its own AC. The noise split groups the per-device noise totals by block, device type and the nets that each device's terminals reach, with resistor chains followed through their unlabelled joints, so fingers add up.
     - ``tests/test_model.py``, which runs the model bench on the extracted and on the schematic core, and ``tests/test_noise_split.py``, which checks the same groups and finger counts on both netlists.
   * - R26
     - serious
     - signoff's values file marks a row "schematic" whenever its testbench holds an undrawn block, so a datasheet copied from it would call zt, bw and noise schematic figures.
     - The datasheet generator takes each row's source from the configuration. A row whose testbench holds the drawn core is "extracted core" with the schematic blocks named, a ``model.*`` row is "model", and the rest are "schematic".
     - ``tests/test_datasheet.py``, which checks that zt, bw and noise come out as extracted core and the sensitivity rows as model.
   * - R27
     - minor
     - Magic counts part of the well junction as overlap capacitance from the pixel to VDD, so extracted runs carry that part twice.
     - Kept as a conservative excess of 2.6 to 3.0 fF a pixel, against 250 fF of photodiode. The wiring-level diode is not trimmed.
     - ``tests/test_well_diodes.py``, which bounds the extracted pixel-to-VDD capacitance between the overlap part and 2 % of the photodiode.
   * - R28
     - serious
     - 1 mV of VDD ripple at 100 MHz equalled 16 to 23 nA of photocurrent at every corner, against no limit. The trip point moves with VDD, so TIN and the 0.4 pF behind it follow, charged through RF.
     - Stage 1 and the VREF replica have 11 PMOS fingers to 16 NMOS fingers, which lowers the trip point's supply slope at TIN and its spread over the corners, and a 3.9 um by 4.14 um MIM from VDD to TIN supplies the remaining charge. The extracted core gives 0.28 to 3.63 nA/mV. A MIM alone could not go below 4.17 nA/mV at every corner (design notes, Supply rejection).
     - Project row ``psrr`` (``psrr.psr_na_per_mv``, at most 4 at every corner), with 1, 10 and 300 MHz printed, and ``doc/psrr.png``.
   * - R29
     - serious
     - Steady light under the 3 uA pp data flowed through RF. 20 uA left 259 mV and 0.71 UI at tt and closed the eye in width at ss_hot, 50 uA closed it at tt, and 100 uA on every pixel pulled VPB to -0.20 V and TIN to -0.11 V at ss_hot.
     - The steady-light canceller (``spice/dc_cancel.spice``) supplies the selected pixel's steady current at TIN, and VPB is held by a regulator on VREF whose pass device sources the unselected pixels' current through 12 um shunt switches.
     - Rows ``eye_ambient`` and ``eye_ambient_width`` (100 uA under the data, every corner), ``isolation_ambient`` and ``unselected_pixel_level`` (100 uA on every unselected pixel), ``sensitivity_ambient``.
   * - R30
     - serious
     - The sensitivity was 3.15 uA pp at ss with low passives, 1.62 V and 125 C, a crossed corner, because the noise above 500 MHz set it (0.148 uA rms at ss_hot over the whole band against 0.090 uA over 1 to 500 MHz).
     - The model prints its noise bandwidth and the chain's whole-band noise beside the noise row. Stage 2 of the limiter and a new output stage form a second-order section (Q 0.72 to 0.89) whose frequency follows the MOS corner, and RF is 8.1 kohm for the bandwidth at ff with high passives. The locked corners give at most 1.97 uA pp and the crossed corners at most 2.55 uA pp (model, extracted core).
     - ``model.sens_ua_pp`` at every corner, ``make crossed``, the stretch row, ``model.chain_noise_ua_rms`` beside ``model.model_noise_ua_rms``.
   * - R31
     - moderate
     - The TIA loop margin at ss_cold fell from 67 degrees at 1.62 V to 57 at 1.5 V and below zero at 1.3 V, which is the ringing on OUT during the supply ramp.
     - No change inside the supply range. The loop is unstable below about 1.35 V at ss_cold and about 1.15 V at tt, ss_hot and ff_cold, and the datasheet states that the output is valid from 1.62 V. The extracted core keeps 54.2 degrees at 1.5 V.
     - Project row ``tia_phase_margin_low_supply`` (at least 45 degrees at 1.5 V, each pixel, every corner).
   * - R32
     - serious
     - With the canceller present its loop supplies the injected test current at DC, so a test-current bench that reads the change through RF sees almost nothing, and the injector fault is no longer caught.
     - The bench reads the current in the inductor branch, where it enters the TIA, and prints IMON's step beside it.
     - Rows ``test_current``, ``test_current_each_pixel`` and ``test_current_mismatch``, ``imon_test_ua`` printed, and the injector fault caught by ``test_current``.
   * - R33
     - serious
     - The loop nulls OUT - VREF to its own offset, so the core's 11 mV at 3 sigma over RF reads as 1.2 to 1.5 uA of light, a quarter of 5 uA, before the canceller's own offsets.
     - The integrator's pair is large and its offset is set slightly positive, and the monitor copy has its own regulation amplifier, compared against the same integrator node, so the copy's drain voltage does not matter. The mismatch row stands open (design notes, Monitor mismatch).
     - Rows ``imon_accuracy`` (20 and 100 uA, every corner) and ``imon_accuracy_mismatch`` (50 samples at tt), with the error at 5 uA printed beside its allowance.
   * - R34
     - serious
     - A plain degenerated PMOS source has a transconductance that rises several times from 2 to 100 uA and vanishes in the dark, so the loop's corner cannot stay in a useful range.
     - A regulated source: an amplifier forces the integrator's voltage across Rs, so the transconductance is about 1/Rs at every current. Rs and RF are both res_high_po at 1.41 um, so their ratio tracks.
     - Row ``dc_loop_phase_margin`` at 2 and 100 uA, with ``dc_loop.fc_khz`` and the high-pass corners ``tia_hp_khz`` and ``chain_hp_khz`` printed beside it.
   * - R35
     - serious
     - An integrator capacitor to VSS starts discharged at the ramp and turns the source fully on, and it turns VDD ripple into gate drive under steady light.
     - The integrator's MIM returns to VDD, and a hold keeps the integrator and both source gates at VDD while PWDN is high and until the bias current flows. Under steady light the ripple still reaches the input through the selected switch, whose gate sits at VDD, and through the source's drain conductance, so that row stands open.
     - Row ``startup`` with the integrator node and the canceller's bias watched, rows ``psrr`` (dark) and ``psrr_ambient`` (100 uA).
   * - R36
     - serious
     - A noise-bandwidth window of 0.8 to 1 times the bit rate cannot hold with a lone real pole, whose noise bandwidth is pi/2 times its 3 dB bandwidth, without falling below 350 MHz.
     - No window. The band is limited by a second-order section after the TIA, and the model sweep compares flat sections, lone poles and the other levers at every locked and crossed corner.
     - ``chain_ac.bw_mhz`` at every locked and crossed corner, ``model.model_noise_bw_mhz`` beside ``model.model_bw_mhz``, ``doc/model_sweep.rst``.
   * - R37
     - moderate
     - The 6 um shunt switch is 510 to 570 ohm at ss_hot, so 100 uA drops 51 to 57 mV across it before VPB falls at all, against the 50 mV budget.
     - Each shunt is 12 um in two fingers, and VPB is held by a regulator on VREF. The switch wells grew to 3.29 um by 6.84 um, and the wiring-level well diodes follow.
     - Row ``unselected_pixel_level`` (each unselected pixel against TIN with 100 uA on every unselected pixel, every pixel selected in turn) beside ``isolation_ambient``.
   * - R39
     - moderate
     - The 50 us recovery as a whole-receiver eye run costs about 6 CPU hours a corner.
     - A transient without data at a 20 ns maximum step prints OUT - VREF and the offset loop's state 50 us after the step. The eye after the step is a recorded make target outside CI, with the pattern in the last two periods of the run only.
     - Row ``recovery`` at every corner, ``recovery.offset_state_mv`` printed, and ``make recovery-eye``.
   * - R40
     - moderate
     - The limiter's stage-1 pair sat at the edge of saturation at ff_hot and the section's tails ran in triode at the slow corners, so the section's frequency and Q rested on currents that the corner set, just before the limiter was drawn.
     - ``make headroom`` prints Vds - Vdsat of every signal-path and bias device from the schematic's operating point at every locked and crossed corner, the canceller's devices also at 2, 20 and 100 uA of steady light where they are meant to be on. The limiter was resized before it was drawn, the offset loop lost its level-shift legs, and the core's VPB regulator tail and the canceller's integrator were resized. Every device keeps 50 mV except the canceller's ten source units at 100 uA at ss_hot, which stand in the pending list with three attempts.
     - ``make headroom`` on the schematic, its table in the README.
   * - R41
     - moderate
     - With the distribution's own ``python3`` first on the path, ``make eye`` stops in ``make setup``, because pip may not install into a distribution's interpreter.
     - The Makefile makes its own environment in ``.venv`` and puts it first on the path of every recipe, so that signoff's command benches and post scripts find the pinned packages. ``.ci/run`` installs the distribution's venv package where it is missing.
     - ``make eye`` and ``.ci/run`` in a fresh clone with ``PATH=/usr/bin:/bin:$PATH`` and an empty HOME.
   * - R42
     - minor
     - Two committed plots named their run by a commit marked "-dirty", which nobody can repeat.
     - Every committed plot names the commit that made it, and the plot targets refuse a tree with uncommitted changes. The plots were made again from a clean tree.
     - The plots' labels.
   * - R43
     - minor
     - The figures at each corner named four extracted blocks where their run held two, and the supply-rejection table predated the canceller.
     - The figures generator takes each source from the run's configuration. The datasheet names each table's run.
     - ``tests/test_datasheet_figures.py``.
