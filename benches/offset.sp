limiter output offset, loop closed, no light
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0

.save v(outp) v(outn) v(xh.xdut.out) v(xh.xdut.vref)

.include $ROOT/benches/well_diodes.control
.control
op
let vos_mv = 1000*(v(outp) - v(outn))
let vin_mv = 1000*(v(xh.xdut.out) - v(xh.xdut.vref))
echo "vos_mv = $&vos_mv"
echo "vin_mv = $&vin_mv"
.endc
.end
