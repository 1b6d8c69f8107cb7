Borlume datasheet
=================

Borlume is the analog front end of one channel of an imaging optical-wireless receiver on SKY130. Four photodiode pixels share one transimpedance amplifier through a 4:1 switch array of deep-n-well NMOS devices, and SEL1 and SEL0 choose the pixel. The TIA is a shunt-feedback amplifier with a three-stage inverter core, and an inductor outside the chip, in series with its input, peaks the input network. A two-stage limiter follows, and its offset-cancellation loop nulls the output at the data's mean. A steady-light canceller supplies the selected pixel's steady photocurrent at the TIA input and drives IMON with one tenth of it, so a controller can read each pixel's light level. Bias comes from mirrors off a 50 uA reference current. A 10 uA test injector lets a production tester drive the selected pixel's path without light.

The receiver is designed for a bit error rate of 1e-12 at 500 Mb/s from 3 uA peak-to-peak photocurrent, at 1.62 to 1.98 V and -40 to 125 C. The TIA core with its switches and resistors, the limiter, the offset loop and the steady-light canceller are drawn. The select decoder, bias and test injector are schematics, the last two with estimated wire loads.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - PIX0 to PIX3
     - input
     - Photodiode cathodes. Each pixel is biased from VPB through its own on-chip resistor, and an unselected pixel is held at VPB by its shunt switch.
   * - SUM
     - output
     - Common node of the series switches. The external inductor connects it to TIN.
   * - TIN
     - input
     - TIA input.
   * - OUTP, OUTN
     - output
     - Differential limiter output. OUTP - OUTN rises while photocurrent is drawn from the selected pixel.
   * - IMON
     - output
     - Current output, one tenth of the steady photocurrent of the selected pixel, sourced into a resistor to VSS (20 kohm in every testbench, 0.2 V at 100 uA). No current while PWDN is high.
   * - SEL1, SEL0
     - input
     - Static pixel select. The code 2 SEL1 + SEL0 selects PIX0 to PIX3.
   * - PWDN
     - input
     - Static power-down, active high. It opens every series switch and stops the injector tail.
   * - TEST_EN
     - input
     - Static test enable, active high. It must be low in normal operation.
   * - TDATA
     - input
     - Test data, CMOS levels. High draws the test current from the selected pixel.
   * - IREF
     - input
     - Reference current of 50 uA into the pin.
   * - VDD, VSS
     - supply
     - Supply and ground.

Operating conditions
--------------------

Every figure in this datasheet is simulated under these conditions. The supply, temperature, photodiode and inductor values are the specification's. The pin drive and the output load are the fixtures of the receiver's testbenches (``benches/harness.spice``).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - Reference current into IREF
     -
     - 50
     -
     - uA
     - An ideal source in every testbench.
   * - Photodiode capacitance, each pixel
     -
     - 0.25
     -
     - pF
     - Each pixel biased through at least 100 kohm.
   * - External series inductor, SUM to TIN
     - 7
     - 10
     - 13
     - nH
     - Q of 8 at 500 MHz. The range is what row tia_phase_margin_inductor judges.
   * - TDATA source resistance
     -
     - 50
     -
     - ohm
     -
   * - Static pin source resistance
     -
     - 1
     -
     - kohm
     - SEL1, SEL0, TEST_EN and PWDN.
   * - Output load
     -
     -
     -
     -
     - CML slicer input pair (8 um LVT devices, 200 uA tail, 2 kohm loads) with 20 fF of wiring on each input.
   * - Steady photocurrent, each pixel
     - 0
     -
     - 100
     - uA
     - Drawn out of the PIX pin, selected or not.
   * - IMON load to VSS
     -
     - 20
     -
     - kohm
     - Only this load was simulated.

Supply rejection
----------------

Ripple on VDD moves the inverter trip point, and the TIA input must follow it. Stage 1 and its VREF replica are PMOS-light, which lowers that slope at TIN, and a 32 fF MIM from VDD to TIN supplies the charge that the input capacitance needs, so that little of it comes through RF. The figure is the photocurrent that 1 mV of ripple equals at OUTP - OUTN, taken as the response to VDD over the response to photocurrent from AC runs of the whole receiver with the selected pixel dark (psrr testbench).

.. list-table:: Photocurrent equal to 1 mV of VDD ripple, nA/mV, ``.ci/run`` at commit 9289238, extracted core and offset loop, other blocks schematic
   :header-rows: 1

   * - Frequency
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 1 MHz
     - 0.28
     - 0.40
     - 0.69
     - 0.33
     - 0.40
   * - 10 MHz
     - 0.62
     - 0.68
     - 0.85
     - 0.31
     - 0.75
   * - 100 MHz
     - 3.62
     - 0.47
     - 3.42
     - 3.36
     - 3.34
   * - 300 MHz
     - 8.5
     - 5.6
     - 8.3
     - 8.0
     - 13.4

The row ``psrr`` holds the 100 MHz figure to 4 nA/mV at every corner. With all four drawn blocks extracted (``.ci/run`` at commit 2e5b755) the figure reaches 3.89 nA/mV at tt, within 3 % of that limit. The balance between the MIM and the trip point's slope is set at the locked corners. Where the process and the resistor and capacitor corners cross, the 100 MHz figure reaches 2.3 to 8.8 nA/mV (``make crossed`` at commit 10ea9b6, extracted core, not run again).

.. figure:: psrr.png

   Photocurrent equal to 1 mV of VDD ripple against its frequency at each corner, from ``make psrr-plot`` at commit b8cec44 with the core, limiter, offset loop and canceller extracted. The plot's title names the extracted core alone, which is not what that run held.

Power-up
--------

The output is valid from VDD = 1.62 V. Below the supply range the core's inverters slow down, and the TIA loop becomes unstable. While VDD ramps up, OUT therefore rings with up to 0.38 V peak to peak, at 130 to 800 MHz rising with the supply, and OUTP - OUTN follows. The ringing ends before VDD reaches 1.4 V at every corner, and the start-up time is counted from the end of the ramp. On the final core, with the PMOS-light first stage, the supply MIM and RF of 8.1 kohm, the loop margin crosses zero near 1.35 V at ss_cold, near 1.15 V at tt, ss_hot and ff_cold, and stays above 58 degrees down to 1.1 V at ff_hot, and at 1.5 V it keeps at least 54 degrees (row tia_phase_margin_low_supply, tia_loop testbench at commit 10ea9b6). The ringing figures below were taken on the core before those changes.

.. list-table:: Ringing during a 1 us supply ramp, extracted core, commit 28f2952
   :header-rows: 1

   * - Corner
     - Loop unstable below, V
     - OUT rings while VDD is within, V
   * - tt
     - 1.19
     - 0.79 to 1.22
   * - ss_hot
     - 1.16
     - 0.71 to 1.20
   * - ss_cold
     - 1.37
     - 1.05 to 1.39
   * - ff_cold
     - 1.15
     - 0.86 to 1.17
   * - ff_hot
     - stable down to 0.8
     - no ringing

The loop figures come from the tia_loop testbench run below the supply range in 0.05 V steps (``signoff sim signoff/borlume.toml tia_loop --at vdd=...``), and the ringing from the start-up testbench's ramp with OUT saved every 10 ps. The design notes (Low supply) give the runs and the cause.

Electrical characteristics
--------------------------

The rows are those of the sign-off runs of ``signoff/borlume.toml`` (the whole receiver) and ``signoff/tia_core.toml`` (the TIA core alone). Their limits are the specification's, except test_current_each_pixel, test_current_mismatch, tia_phase_margin_inductor and test_mode_toggle, which the project adds. A stretch row is printed and gates nothing.

Minimum and maximum are taken over every corner, pixel, inductor value and sample that the row covers in the run. Typical is the value at tt, or the range of values at tt where the row covers several. For a row judged at 3 sigma, the two values at a corner are the mean less and plus three standard deviations. Worst at names the value with the least margin to its limit. A row that the run did not measure is marked as such.

The source column is decided from the configuration that the run was made with. Every receiver testbench contains the whole receiver, so each of its rows names the drawn blocks that the run held extracted (Magic, capacitance only) and the blocks that it held as schematics. signoff's own table calls such rows met on the schematic, because some block in the testbench is undrawn. A row whose figure comes from the model is marked model.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low

Mismatch rows run 50 fixed-seed samples at tt (10 for eye_height_mismatch). The configurations of the four drawn blocks each run tt, ss_hot and ff_cold.

The table below is generated by ``make datasheet`` from the values that ``make check`` leaves in ``build/signoff/``. The values shown were made by ``.ci/run`` in a fresh clone at commit 9289238, where the offset loop was simulated extracted beside the core (the commits since simulate the core alone extracted), which ended in SIGNOFF PASS for the four drawn blocks and in SIGNOFF OPEN for the receiver, whose two missed rows (psrr_ambient and imon_accuracy_mismatch) stand in ``signoff/pending``.

.. include:: datasheet_table.rst

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

The figures below are printed by the same testbenches and judged by no row, or by a row at fewer corners. ``make datasheet`` takes them from the same ``make check`` run, and the supply power and power-down current at every corner from ``signoff sim signoff/borlume.toml power`` at all five corners (``build/datasheet``, same commit). The specification bounds power at tt only. At the fast corners the receiver draws 16.8 mW (ff_cold) and 17.6 mW (ff_hot), and with PWDN high it draws 54.9 uA at ff_hot, mostly in the limiter's stage-2 bias, whose triode PMOS conducts while its gate line floats.

.. include:: datasheet_figures.rst

.. figure:: chain_ac.png

   Transimpedance from the selected pixel to OUTP - OUTN at each corner, transistor chain (core, limiter, offset loop and canceller extracted, other blocks schematic) and model (dashed), from ``make plots``.

.. figure:: input_noise.png

   Input-referred noise density at ss_hot, transistor chain and model, with the model's largest sources, from ``make plots``.

.. figure:: eye_tt.png

   Differential output at tt for two PRBS-7 periods at 3 uA pp, core, limiter, offset loop and canceller extracted, from ``make eye``.

Sensitivity
-----------

Sensitivity is taken from the receiver model (``borlume/model.py``), which the ``model`` testbench runs at each corner on that corner's own block simulations. It opens the TIA loop at TIN to measure the core's gain, input admittance and feedback admittance, drives a 1 uA current between PIX0 and SUM for the switch, drives the pixel and SUM nodes for their capacitances, runs the limiter with its offset loop alone, and takes each block's noise density from ``.noise``. All of these are port and net quantities of the same netlists that the other testbenches simulate, with the core extracted. The model combines the photodiode and pixel capacitance, the switch, the inductor with its loss, the core and its feedback, and the limiter into the transfer from photocurrent to OUTP - OUTN, and refers every noise source to the input. The eye's half opening comes from the model's pulse response over the PRBS-7 pattern. With the limiter output offset at its 20 mV limit and the output noise integrated to 20 GHz, the sensitivity is the smallest peak-to-peak photocurrent for which BER = erfc(Q / sqrt 2) / 2 is at most 1e-12 (Q = 7.03).

.. list-table:: Model at each corner, ``.ci/run`` at commit e65c8ed, extracted core
   :header-rows: 1

   * - Corner
     - Sensitivity (uA pp)
     - Model bandwidth (MHz)
     - Transistor bandwidth (MHz)
     - Bandwidth error (%)
     - Model noise bandwidth (MHz)
     - Model noise, 1 to 500 MHz (nA rms)
     - Transistor noise, 1 to 500 MHz (nA rms)
     - Whole-band noise at the input, model and transistors (uA rms)
   * - tt
     - 1.65
     - 554.5
     - 544.0
     - 1.94
     - 555.6
     - 71.4
     - 71.0
     - 0.098, 0.095
   * - ss_hot
     - 1.65
     - 387.7
     - 379.2
     - 2.23
     - 393.0
     - 107.5
     - 106.7
     - 0.095, 0.092
   * - ss_cold
     - 1.80
     - 606.3
     - 594.8
     - 1.93
     - 604.2
     - 79.4
     - 78.6
     - 0.112, 0.108
   * - ff_cold
     - 1.54
     - 584.6
     - 573.6
     - 1.92
     - 642.0
     - 54.0
     - 53.8
     - 0.090, 0.087
   * - ff_hot
     - 1.99
     - 464.0
     - 466.9
     - 0.62
     - 500.6
     - 82.7
     - 82.7
     - 0.105, 0.103

The transistor columns come from the chain's AC and ``.noise`` that the model testbench runs beside its block simulations, on the same netlist. The whole-band noise is integrated from 1 MHz to 20 GHz at OUTP - OUTN and referred to the input through the transimpedance at 10 MHz, and it is the figure that sets the sensitivity. The specification's limits are 3 uA pp (2 uA pp as a stretch goal) and 10 % of bandwidth error. The stretch goal is met at every corner, by 0.6 % at ff_hot. Stage 2 of the limiter and its output stage form a second-order section (Q of 0.72 to 0.89) whose frequency follows the MOS corner, which limits the noise bandwidth at the slow corners while the chain keeps its bandwidth at ff with high resistors and capacitors. At the six crossed corners of ``corners/crossed.toml`` the sensitivity was at most 2.55 uA pp (``make crossed`` at commit 10ea9b6, before the steady-light work, not run again).

.. figure:: ber.png

   BER against photocurrent from the model at the worst corner for sensitivity (ss_hot) and at tt, from ``make plots``.

.. list-table:: Input noise at ss_hot by source, 1 to 500 MHz, ``.ci/run`` at commit 0e9207c, before the steady-light work
   :header-rows: 1

   * - Source
     - Share of noise power, model (%)
     - Transistor group, ngspice .noise
     - Share (%)
   * - TIA core amplifier, on the input capacitance
     - 65.5
     - stage-1 NMOS (16 fingers), stage-1 NMOS load, stage-2 NMOS, stage-1 PMOS, stage-2 NMOS load, stage-1 PMOS load
     - 34.9, 13.2, 6.9, 3.7, 2.4, 1.6
   * - selected series switch
     - 14.2
     - series switch between PIX0 and SUM (2 fingers)
     - 12.8
   * - RF
     - 11.1
     - RF between OUT and FB
     - 11.3
   * - offset loop
     - 6.0
     - its transconductor pair
     - 5.7
   * - limiter
     - 1.9
     -
     -
   * - pixel bias resistor
     - 0.6
     -
     -
   * - VREF replica, inductor loss
     - 0.7
     -
     -

The model's shares come from its own source densities. The transistor shares are ngspice's per-device totals, grouped by block, device type and the nets that each device reaches in the extracted netlist, with fingers summed. The stage-1 input devices, the selected switch and RF together carry about three quarters of the noise power. The offset loop's pair adds its drain noise onto the stage-1 outputs, although only its DC gain is needed.

Steady light and the photocurrent monitor
-----------------------------------------

Steady light on the selected pixel is supplied at TIN by the steady-light canceller, so RF carries none of it and OUT stays at VREF. The canceller integrates OUT - VREF onto a MIM returned to VDD and drives a regulated PMOS source into TIN, whose transconductance is set by a 2.8 kohm degeneration resistor. Its loop therefore acts on the data as a high-pass of a few tens of kHz, beside the offset loop's. A one-tenth copy of the source drives IMON. The unselected pixels' steady light is sourced by the VPB regulator through their shunt switches, so a bright unselected pixel stays near the TIA input's level and a change of SEL finds it there.

The canceller needs time to follow a change of light. After the steady light on the selected pixel steps from 0 to 100 uA, OUT rails while the integrator slews and then settles, and after SEL moves from a dark pixel to one with 20 uA the output moves by about 160 mV and returns. The select settling time below is the dwell that a controller scanning the pixels must allow after each change of SEL before it reads the data or IMON.

.. list-table:: Steady light, ``.ci/run`` at commit e65c8ed, extracted core, other blocks schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Limit (row)
   * - IMON error at 20 and 100 uA (%)
     - -0.91, -0.39
     - -1.23, -0.51
     - -0.25, -0.28
     - -0.85, -0.37
     - -1.42, -0.58
     - within 10 (imon_accuracy)
   * - IMON error at 5 uA (uA)
     - -0.11
     - -0.16
     - 0.01
     - -0.08
     - 0.05
     - 10 % plus 0.15 uA, printed
   * - Steady-light loop margin at 2 and 100 uA (deg)
     - 48.1, 80.2
     - 47.1, 78.1
     - 55.6, 80.5
     - 47.3, 79.7
     - 77.4, 77.5
     - at least 45 (dc_loop_phase_margin)
   * - High-pass corner at OUT at 2 and 100 uA (kHz)
     - 16.7, 26.3
     - 12.4, 17.9
     - 15.7, 20.7
     - 21.5, 34.3
     - 10.0, 27.6
     -  
   * - OUT - VREF 50 us after 0 to 100 uA, against dark (mV)
     - 1.92
     - 3.46
     - 1.39
     - 1.78
     - 5.17
     - at most 10 (recovery)
   * - Select settling time, dark pixel to 20 uA (us)
     - 23.6
     - 31.9
     - 10.1
     - 17.3
     - 18.4
     -  
   * - Eye at 3 uA pp on 100 uA (mV, UI)
     - 493, 0.991
     - 362, 0.985
     - 543, 0.956
     - 484, 0.992
     - 240, 0.991
     - at least 50 and 0.6 (eye_ambient)
   * - Isolation, 100 uA on every unselected pixel (dB)
     - 47.0
     - 45.1
     - 45.5
     - 48.2
     - 48.9
     - at least 40 (isolation_ambient)
   * - Unselected pixel against TIN at 100 uA each (mV)
     - 16.0
     - 32.3
     - 26.7
     - 9.5
     - 15.2
     - at most 50 (unselected_pixel_level)
   * - Supply rejection at 100 MHz on 100 uA (nA/mV)
     - 11.6
     - 44.5
     - 48.2
     - 8.6
     - 13.0
     - at most 4 (psrr_ambient), missed

Over 50 fixed-seed samples at tt, the IMON error at 20 uA reads -14.8 % and +12.4 % at 3 sigma, against the 10 % of row imon_accuracy_mismatch, which stands open, and at 100 uA it holds. The core's own offset between OUT and VREF gives 3.0 % of that sigma. A controller that needs IMON within 10 % at 20 uA on every die must calibrate its reading against each receiver's dark offset. With PWDN high IMON carries no current (0.9 nA at tt).

With 100 uA of steady light, supply ripple reaches the input more than in the dark. The selected series switch carries the steady current and its gate sits at VDD, so the ripple modulates its resistance, and the canceller's source adds its own share. The psrr figure with 100 uA at 100 MHz misses the 4 nA/mV that the dark row meets, and the row stands open (design notes, Supply ripple under steady light).

Sensitivity under steady light
------------------------------

Steady light on the selected pixel is supplied at TIN by the steady-light canceller, so RF carries none of it and the core keeps its dark operating point. The model takes the canceller from a simulation of that block and its bias branch alone, with TIN held at its level and the block's loop closed around the core's transimpedance from TIN to OUT at DC. From that testbench it takes the block's output current noise into TIN and its loop's crossing, which acts on the chain as a first-order high-pass beside the offset loop's. The selected switch carries the steady current, and its resistance at that current comes from the core alone. The model adds the canceller's noise at TIN and the shot noise of the steady light, 2qI, at the pixel. ngspice's sources make no shot noise, so this term is the model's own and appears in no transistor-level figure. The photocurrent that carries the data adds its own shot noise, which is neglected at 3 uA pp.

.. list-table:: Model with 100 uA of steady light on the selected pixel, ``.ci/run`` at commit e65c8ed, extracted core (crossings and corners from the dc_loop testbench)
   :header-rows: 1

   * - Corner
     - Sensitivity, dark (uA pp)
     - Sensitivity at 100 uA (uA pp)
     - Whole-band noise at the input at 100 uA (uA rms)
     - Canceller noise at 10 MHz, 100 MHz, 1 GHz (pA/rtHz)
     - Canceller loop crossing at 2 and 100 uA (kHz)
     - High-pass corner at the outputs at 2 and 100 uA (kHz)
     - Switch resistance, dark and at 100 uA (ohm)
   * - tt
     - 1.65
     - 2.88
     - 0.184
     - 3.52, 3.25, 3.24
     - 24.5, 31.4
     - 209, 162
     - 205, 199
   * - ss_hot
     - 1.65
     - 2.64
     - 0.164
     - 3.13, 3.40, 3.40
     - 18.2, 23.6
     - 101, 75
     - 463, 400
   * - ss_cold
     - 1.80
     - 3.04
     - 0.198
     - 3.01, 2.95, 2.94
     - 22.2, 25.5
     - 232, 176
     - 406, 332
   * - ff_cold
     - 1.54
     - 2.98
     - 0.189
     - 3.69, 3.07, 3.05
     - 31.6, 40.9
     - 322, 248
     - 110, 110
   * - ff_hot
     - 1.99
     - 3.13
     - 0.184
     - 3.87, 3.57, 3.56
     - 11.8, 33.7
     - 135, 104
     - 174, 173

The shot noise of 100 uA is 5.66 pA/rtHz, above the canceller's own noise at every corner and frequency in the table, and it takes the whole-band noise from 0.09 to 0.12 uA rms in the dark to 0.17 to 0.21 uA rms. The sensitivity with 100 uA of steady light is at most 3.15 uA pp (ff_hot), against 4 uA pp in the row sensitivity_ambient. The combined high-pass corner is that of the offset loop and the canceller's loop together. The dark column holds the canceller in its dark state, whose drain capacitance at TIN and dark current raise the dark sensitivity by 0.8 to 3.2 % over the model table above.

.. figure:: sensitivity_ambient.png

   Sensitivity against the steady photocurrent on the selected pixel at ss_hot and tt, model, from ``make ambient-plot`` at commit b8cec44, whose block simulations held the core, limiter, offset loop and canceller extracted. The plot's title names the extracted core alone, which is not what that run held.

The series inductor
-------------------

The inductor joins SUM to TIN outside the chip. The receiver is specified with 10 nH at a Q of 8 at 500 MHz, and its TIA loop is judged at 7 and 13 nH as well (row tia_phase_margin_inductor, at least 62.8 degrees with the extracted core). In this design the inductor barely acts. It resonates with about 120 fF at TIN and SUM far above the band, while the photodiode's 300 fF sits behind the switch. With the inductor shorted the transistor chain's bandwidth is 0.1 to 4.0 % lower than at 10 nH (figures at each corner above), and 15 or 20 nH raise it by about 1.4 % per 10 nH at ff with high resistors and capacitors, where the chain is slowest.

``make model-sweep`` ran the model over the inductor, RF and CF with each corner's parameters (``doc/model_sweep.rst``, model, commit eb5825e). At 8.1 kohm and 2 fF the input poles become complex below 5 GHz from 13 nH at tt and from 20 nH at the other corners. The sweep lists the combinations of inductor, RF and CF that keep 45 degrees of loop margin with complex input poles at every corner. 7 to 13 nH is the range that the sign-off run covers.

Layout
------

The TIA core, with its switch array in one deep n-well, the pixel bias resistors, RF, CF and the decoupling MIMs, is drawn by ``layout/tia_core.py`` and measures 124 um by 84 um (10447 um2). It passes Magic's DRC and the kit's KLayout deck with no error and matches its schematic in netgen (``signoff/tia_core.toml``). The well diode of each switch is written at the wiring level, because Magic extracts no p-well to deep n-well junction. A deck that holds the receiver's top level (``spice/borlume.spice``) must set ``rs=900`` on the four well diodes with ``altermod`` before each analysis, as every testbench does (``benches/well_diodes.control``), because ngspice divides the kit's series resistance by the unscaled area and without the fix every pixel carries a false current of a few microamps. The steady-light canceller is drawn by ``layout/dc_cancel.py`` and measures 140 um by 297 um (41634 um2). It holds 17 pF of MIM, placed over its resistors and amplifier rows, and 7.5 mm of resistor strip. It passes both DRC decks and matches its schematic (``signoff/dc_cancel.toml``). The offset loop is drawn by ``layout/offset_loop.py`` and measures 86 um by 95 um (8207 um2), its 12.3 pF MIM over the two 2 Mohm sense strings. It passes both DRC decks and matches its schematic (``signoff/offset_loop.toml``). The limiter is drawn by ``layout/limiter.py`` and measures 85 um by 157 um (13283 um2), its stage-1 pair in common centroid with dummies and its stage-2 pair interdigitated. It passes both DRC decks and matches its schematic (``signoff/limiter.toml``). The four drawn blocks take 73571 um2 of bounding box together. In CI the receiver's rows now hold the core extracted and the other blocks as schematics, because the extracted limiter, offset loop and canceller made the sign-off run too long for CI. With all four drawn blocks extracted (``.ci/run`` at commit 2e5b755) every row holds but psrr_ambient and imon_accuracy_mismatch, which stand in ``signoff/pending`` with every netlist, and at worst the chain's bandwidth is 375.8 MHz at ss_hot, the dark supply rejection 3.89 nA/mV at tt and the sensitivity 1.71 uA pp at ss_cold. The select decoder, bias and test injector are not drawn, and the blocks are not yet placed together.

.. figure:: tia_core_layout.png

   The drawn TIA core, from ``make layout-picture``.

.. figure:: limiter_layout.png

   The drawn limiter, from ``make layout-picture``.

.. figure:: offset_loop_layout.png

   The drawn offset loop, from ``make layout-picture``.

.. figure:: dc_cancel_layout.png

   The drawn steady-light canceller, from ``make layout-picture``.

Test mode
---------

In test mode the injector draws a 10 uA current, a 5:1 copy of the reference, from the selected pixel while TDATA is high, and from VDUMP, a replica of the TIA input level, while TDATA is low. The injector decodes SEL1 and SEL0 itself and sinks the current on the pixel side of that pixel's series switch. The current therefore reaches the TIA only through the selected pixel's own switch, driven by the select decoder, and the test checks each pixel's path.

The test runs without light, with the supply, reference, inductor and output load within the operating conditions.

1. Hold PWDN low and TEST_EN high.
2. Set SEL1 and SEL0 to the first code.
3. Hold TDATA high, then low, and take the change in DC current through the SUM to TIN connection, which is what the test_current rows measure. At DC the steady-light canceller supplies this current, not RF, and IMON steps by one tenth of it, which a tester can read instead.
4. Toggle TDATA as a 25 MHz square wave (20 ns high, 20 ns low). In the second period, take the average of OUTP - OUTN from 8 ns to 1 ns before the end of the high half period, less the same average over the low half period that follows.
5. Repeat steps 3 and 4 for the other three codes.

The rate must stay far above the offset loop's high-pass corner, because the loop nulls the output's mean and would pull a slowly toggled output back toward zero. The testbench (``benches/test_toggle.sp``) starts from the operating point with TDATA low, drives the edges in 100 ps through 50 ohm, and takes the step within 80 ns of the first rising edge.

.. list-table:: Test-mode limits, each SEL code
   :header-rows: 1

   * - Quantity
     - Limit
     - Rows
   * - Injected current (step 3)
     - 9.2 to 10.8 uA
     - test_current at every corner, test_current_each_pixel for each code at every corner, test_current_mismatch at 3 sigma over 50 samples at tt
   * - Output step (step 4)
     - at least 100 mV
     - test_mode_toggle for each code at every corner

The injected current limit is the specification's (within 8 % of 10 uA, before trim). The output step limit is the project's. In the sign-off run of ``signoff/borlume.toml`` (``.ci/run`` at commit e65c8ed), with the extracted core and the other blocks as schematics, the injected current reads 9.91 to 9.98 uA over every corner and code, and 9.79 to 10.16 uA at 3 sigma over 50 samples at tt. The output step reads 599 mV at ss_cold and up to 711 mV. IMON steps by 0.94 to 0.99 uA with TDATA.

Faults seen by the test
~~~~~~~~~~~~~~~~~~~~~~~

No testbench simulates a stuck switch or a stuck decoder output. The signatures below follow from the circuit.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Fault
     - What the test shows
   * - Series switch of pixel n stuck open, or decoder output Gn stuck low
     - At code n the injector draws its current from a pixel that is cut off from SUM (and held at VPB when Gn is low), so the current step and the output step are missing at that code. The other codes pass.
   * - Decoder stuck on pixel k
     - At every code other than k the injector draws from a pixel whose series switch is open, so those codes fail as above. Code k passes.
   * - Series switch stuck closed
     - Not seen. The injected current still reaches TIN through the selected switch.
   * - SEL1 or SEL0 input stuck
     - Not seen. The decoder and the injector read the same pins, so both move to the same wrong pixel.

Leakage in normal operation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With TEST_EN low the injector's tail is held off, its data node is held at VDD and every steering switch is off, so the pixels see junction leakage only. The injector must then add at most 10 nA to the input at 125 C (the specification's limit, row test_leakage, judged at ss_hot and ff_hot). The pixel pins of the injector are inside the receiver, so the testbench (``benches/test_leak.sp``) measures a second, schematic copy of the injector whose pixel pins are held at the receiver's pixel voltages, and takes the larger of the sums of the four pin currents' magnitudes with TDATA high and with TDATA low. In the sign-off run of ``signoff/borlume.toml`` (``.ci/run`` at commit 0e9207c) the test_leakage row reads 0.057 nA at ff_hot.
