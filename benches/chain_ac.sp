chain transimpedance, photocurrent to outp - outn
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param lval=10n

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0 lval={lval}
iph pix0 0 dc 0 ac 1

.save v(outp) v(outn) v(xh.xdut.out) v(xh.xdut.vref) v(xh.xdut.xlim.tail1) v(vdd)

.include $ROOT/benches/well_diodes.control
.control
op
let vtail1_mv = 1000*(v(vdd) - v(xh.xdut.xlim.tail1))
echo "vtail1_mv = $&vtail1_mv"

ac dec 50 1meg 20g
let zt = db(v(outp) - v(outn))
let lim = db((v(outp) - v(outn))/(v(xh.xdut.out) - v(xh.xdut.vref)))

* a failed measure keeps its old value, so every result starts at zero
let zt_chain_dbohm = 0
let bw = 0
let zmax = 0
let lim_gain_db = 0
let lim_bw = 0
let lim_max = 0

meas ac zt_chain_dbohm find zt at=10meg
let zrel = zt - zt_chain_dbohm
meas ac bw when zrel=-3 fall=1 from=10meg
meas ac zmax max zrel from=10meg to=20g
meas ac lim_gain_db find lim at=10meg
let lrel = lim - lim_gain_db
meas ac lim_bw when lrel=-3 fall=1 from=10meg
meas ac lim_max max lrel from=10meg to=20g

if bw > 0
  let bw_mhz = bw/1e6
  echo "bw_mhz = $&bw_mhz"
end
if zt_chain_dbohm > 0
  echo "zt_chain_dbohm = $&zt_chain_dbohm"
  let peaking_db = max(zmax, 0)
  echo "peaking_db = $&peaking_db"
end
if lim_gain_db > 0
  echo "lim_gain_db = $&lim_gain_db"
  let lim_peaking_db = max(lim_max, 0)
  echo "lim_peaking_db = $&lim_peaking_db"
end
if lim_bw > 0
  let lim_bw_mhz = lim_bw/1e6
  echo "lim_bw_mhz = $&lim_bw_mhz"
end

* the same chain with the inductor shorted
alterparam lval=1f
reset
.endc
.include $ROOT/benches/well_diodes.control
.control
ac dec 50 1meg 20g
let zt_short = db(v(outp) - v(outn))
let zt_short_ref = 0
let bw_short = 0
meas ac zt_short_ref find zt_short at=10meg
let zrel_short = zt_short - zt_short_ref
meas ac bw_short when zrel_short=-3 fall=1 from=10meg
if bw_short > 0
  let bw_no_inductor_mhz = bw_short/1e6
  echo "bw_no_inductor_mhz = $&bw_no_inductor_mhz"
end
.endc
.end
