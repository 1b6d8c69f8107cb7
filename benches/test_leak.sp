injector leakage into the pixel nodes with test_en low
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0

vdd vdd 0 {vdd}
vtdata tdrive 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn tdrive vdd 0 harness sel={sel} test_en=0

* The injector's pixel pins are inside the receiver, so a second injector with its own bias is measured.
* Its pixel pins are held at the receiver's pixel voltages through 0 V ammeters, and its bias outputs
* at the receiver's mirror-diode voltages. i_leak_na is the sum of the four pin currents' magnitudes.
xinj tdata test_en sel1 sel0 hold0 hold1 hold2 hold3 itest vdd 0 test_injector
xbias iref pwdn test_en hlim1 hlim2 hos itest hdc vdd 0 bias
rtdata tdrive tdata 50
esel1 sel1_drive 0 vdd 0 {floor(sel/2)}
esel0 sel0_drive 0 vdd 0 {sel-2*floor(sel/2)}
rsel1 sel1_drive sel1 1k
rsel0 sel0_drive sel0 1k
rtest test_en 0 1k
rpwdn pwdn 0 1k
iref 0 iref 50u

e0 drive0 0 pix0 0 1
e1 drive1 0 pix1 0 1
e2 drive2 0 pix2 0 1
e3 drive3 0 pix3 0 1
vm0 drive0 hold0 0
vm1 drive1 hold1 0
vm2 drive2 hold2 0
vm3 drive3 hold3 0
elim1 hlim1 0 xh.xdut.ilim1 0 1
elim2 hlim2 0 xh.xdut.ilim2 0 1
eos hos 0 xh.xdut.ios 0 1
edc hdc 0 xh.xdut.idc 0 1

.save i(vm0) i(vm1) i(vm2) i(vm3) pix0 pix1 pix2 pix3 xinj.data

.include $ROOT/benches/well_diodes.control
.control
op
let leak = abs(i(vm0)) + abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3))
set leak_high = $&leak
alter vtdata dc = 0
op
let leak = abs(i(vm0)) + abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3))
let i_leak_na = max(leak, $leak_high) * 1e9
echo "i_leak_na = $&i_leak_na"
echo "pix0_v = $&v(pix0)"
echo "data_v = $&v(xinj.data)"
.endc
.end
