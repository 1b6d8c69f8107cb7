model reference: transistor chain response and input noise
.include header.spice
.include cells.spice
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0
iph pix0 0 dc 0 ac 1

.include $ROOT/benches/well_diodes.control
.control
set num_threads=1
set filetype=ascii
ac dec 50 1meg 25g
let chain_transimpedance = v(outp) - v(outn)
write model_chain_ac.raw chain_transimpedance
* every device's spectrum, which the model integrates itself
noise v(outp,outn) iph lin 500 1meg 500meg 1
setplot previous
set filetype=binary
write model_chain_noise.raw
set filetype=ascii

* the output noise over the model's whole band, which sets the sensitivity
noise v(outp,outn) iph dec 20 1meg 25g
setplot previous
write model_chain_onoise.raw onoise_spectrum
.endc
.end
