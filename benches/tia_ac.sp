tia transimpedance, photocurrent to out
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0
iph pix0 0 dc 0 ac 1

.save v(xh.xdut.out)

.include $ROOT/benches/well_diodes.control
.control
ac dec 20 1meg 10g
let zt = db(v(xh.xdut.out))
meas ac zt_dbohm find zt at=10meg
.endc
.end
