model parameters: limiter with its offset loop, alone
.include header.spice
.include cells.spice
.include levels.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
iref 0 iref 50u

* input at the core's output and reference levels
* in the receiver vref is a quiet node and out alone moves, so only in is driven
vin in 0 dc {out_level} ac 1
vref ref 0 dc {ref_level}

xlim in ref s1p s1n outp outn ilim1 ilim2 vdd 0 limiter
xos outp outn s1p s1n ios vdd 0 offset_loop
xbias iref 0 0 ilim1 ilim2 ios itest idc vdd 0 bias
xload outp outn 0 slicer_load

* the canceller's bias diode, held near its level
vidc idc 0 {vdd-0.5}

* the top level's estimated route loads on these nets, as in spice/borlume.spice
cw_s1p s1p 0 8f
cw_s1n s1n 0 8f
cw_outp outp 0 10f
cw_outn outn 0 10f

* injector off, its pixel outputs held at the input level
xinj 0 0 0 0 pix0 pix1 pix2 pix3 itest vdd 0 test_injector
vpix0 pix0 0 {out_level}
vpix1 pix1 0 {out_level}
vpix2 pix2 0 {out_level}
vpix3 pix3 0 {out_level}

.control
set num_threads=1
set filetype=ascii
ac dec 20 1meg 20g
let limiter_gain = (v(outp) - v(outn))/(v(in) - v(ref))
write model_limiter.raw limiter_gain
noise v(outp,outn) vin dec 20 1meg 20g 1
setplot previous
set filetype=binary
write model_noise_limiter.raw all
.endc
.end
