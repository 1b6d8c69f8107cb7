Borlume datasheet
=================

Borlume is the analog front end of one channel of an imaging optical-wireless receiver on SKY130. Four photodiode pixels share one transimpedance amplifier through a 4:1 switch array of deep-n-well NMOS devices, and SEL1 and SEL0 choose the pixel. The TIA is a shunt-feedback amplifier with a three-stage inverter core, and an inductor outside the chip, in series with its input, peaks the input network. A two-stage limiter follows, and its offset-cancellation loop nulls the output at the data's mean. Bias comes from mirrors off a 50 uA reference current. A 10 uA test injector lets a production tester drive the selected pixel's path without light.

The receiver is designed for a bit error rate of 1e-12 at 500 Mb/s from 3 uA peak-to-peak photocurrent, at 1.62 to 1.98 V and -40 to 125 C. The TIA core, with its switches and resistors, is drawn. The select decoder, limiter, offset loop, bias and test injector are schematics with estimated wire loads.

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
      ^ TDATA, TEST_EN, SEL1:0            bias <-- IREF 50 uA: limiter, offset loop, injector tail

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

Electrical characteristics
--------------------------

The rows are those of the sign-off runs of ``signoff/borlume.toml`` (the whole receiver) and ``signoff/tia_core.toml`` (the TIA core alone). Their limits are the specification's, except test_current_each_pixel, test_current_mismatch, tia_phase_margin_inductor and test_mode_toggle, which the project adds. A stretch row is printed and gates nothing.

Minimum and maximum are taken over every corner, pixel, inductor value and sample that the row covers in the run. Typical is the value at tt, or the range of values at tt where the row covers several. For a row judged at 3 sigma, the two values at a corner are the mean less and plus three standard deviations. Worst at names the value with the least margin to its limit. A row that the run did not measure is marked as such.

The source column is decided from the configuration. Every receiver testbench contains the whole receiver, so each of its rows holds the extracted TIA core (Magic, capacitance only) with the other five blocks as schematics. signoff's own table calls such rows met on the schematic, because some block in the testbench is undrawn. A row whose figure comes from the model is marked model.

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

Mismatch rows run 50 fixed-seed samples at tt (10 for eye_height_mismatch). The core's own configuration runs tt, ss_hot and ff_cold.

The table below is generated by ``make datasheet`` from the values that ``make check`` leaves in ``build/signoff/``.

.. include:: datasheet_table.rst

Test mode
---------

In test mode the injector draws a 10 uA current, a 5:1 copy of the reference, from the selected pixel while TDATA is high, and from VDUMP, a replica of the TIA input level, while TDATA is low. The injector decodes SEL1 and SEL0 itself and sinks the current on the pixel side of that pixel's series switch. The current therefore reaches the TIA only through the selected pixel's own switch, driven by the select decoder, and the test checks each pixel's path.

The test runs without light, with the supply, reference, inductor and output load within the operating conditions.

1. Hold PWDN low and TEST_EN high.
2. Set SEL1 and SEL0 to the first code.
3. Hold TDATA high, then low, and take the change in DC current through the SUM to TIN connection. At DC this equals the current that the TIA feedback delivers to TIN, which is what the test_current rows measure.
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

The injected current limit is the specification's (within 8 % of 10 uA, before trim). The output step limit is the project's. In the sign-off run of ``signoff/borlume.toml``, with the extracted core and the other blocks as schematics, the injected current reads (figure from the sign-off run). The output step reads (figure from the sign-off run).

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

With TEST_EN low the injector's tail is held off, its data node is held at VDD and every steering switch is off, so the pixels see junction leakage only. The injector must then add at most 10 nA to the input at 125 C (the specification's limit, row test_leakage, judged at ss_hot and ff_hot). The pixel pins of the injector are inside the receiver, so the testbench (``benches/test_leak.sp``) measures a second, schematic copy of the injector whose pixel pins are held at the receiver's pixel voltages, and takes the larger of the sums of the four pin currents' magnitudes with TDATA high and with TDATA low. In the sign-off run of ``signoff/borlume.toml`` the test_leakage row reads (figure from the sign-off run).
