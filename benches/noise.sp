input-referred noise of the receiver, 1 to 500 mhz
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0
iph pix0 0 dc 0 ac 1

.include $ROOT/benches/well_diodes.control
.control
noise v(outp,outn) iph lin 500 1meg 500meg
setplot noise2
let total = inoise_total*1e9
echo "in_rms_na = $&total"
.endc
.end
