model parameters: dc_cancel and its bias branch under steady light
.include header.spice
.include cells.spice
.include light_levels.spice

vdd vdd 0 {vdd}
iref 0 iref 50u

* the other bias branches into supplies, where their own devices stay saturated
xbias iref 0 0 vdd 0 0 vdd idc vdd 0 bias
xdc out ref tin imon idc 0 vdd 0 dc_cancel
* imon into its adc input
rimon imon 0 20k

* tin held at its level, the block's current read in vtin
vtin tin tinhold 0
vtinhold tinhold 0 {tin_level}

* a flat transimpedance from tin to out stands in for the core, whose band lies far above
* this loop's crossing. The light is a current into vsense, so out moves by rtia times the
* part of the light that the block leaves over.
iph 0 sense dc 0 ac 1
vsense sense 0 0
bout out 0 v = {out_level} + {rtia} * (i(vsense) - i(vtin))
vref ref 0 {ref_level}

* the block's current noise into tin as a voltage across one ohm
hnoise inoise 0 vtin 1

.control
set num_threads=1
set filetype=ascii
* ngspice reads a dot after a variable as part of its name, so the extension is a variable too
set raw = .raw
foreach light 0 2 5 10 20 50 100
  let amps = $light * 1e-6
  alter iph dc = $&amps
  op
  echo "dc_current_$light = $&i(vtin)"

  * closed loop from the light to the block's current
  ac dec 20 10 100meg
  let through = i(vtin)
  write model_dc_loop_$light$raw through

  noise v(inoise) iph dec 20 1meg 20g
  setplot previous
  write model_dc_noise_$light$raw onoise_spectrum
end
.endc
.end
