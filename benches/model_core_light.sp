model parameters: core alone under steady light, its levels and the selected switch
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xtia pix0 pix1 pix2 pix3 tin tin tin out vref g0 g1 g2 g3 g0b g1b g2b g3b 0 vdd 0 tia_core

* pixel 0 selected, levels as the decoder drives them
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg0b g0b 0 0
vg1b g1b vdd 0
vg2b g2b vdd 0
vg3b g3b vdd 0

* the light's current through the switch, supplied at tin as dc_cancel supplies it
* the inductor is a short at dc, so sum is tin here
iph pix0 0 0
idc 0 tin 0
isw tin pix0 0

.control
set num_threads=1
foreach light 0 2 5 10 20 50 100
  let amps = $light * 1e-6
  alter iph dc = $&amps
  alter idc dc = $&amps
  dc isw 0 1u 1u
  let ron = (v(pix0)[1] - v(tin)[1] - v(pix0)[0] + v(tin)[0]) / 1u
  echo "switch_ron_$light = $&ron"
  if $light = 0
    let tin_level = v(tin)[0]
    let out_level = v(out)[0]
    let ref_level = v(vref)[0]
    echo "tin_level = $&tin_level"
    echo "out_level = $&out_level"
    echo "ref_level = $&ref_level"
  end
end
.endc
.end
