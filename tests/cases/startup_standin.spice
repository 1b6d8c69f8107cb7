* stand-in receiver for the start-up bench
* every watched node follows half the supply through its own rc, and powers down with pwdn
* outn carries a 100 mV offset that decays from the end of the ramp, or from the release

.subckt follower target node tau=1n
rfollow target node 1k
cfollow node 0 {tau/1k}
.ends follower

.subckt standin_tia target
xvpb target vpb follower tau=TAU_VPB
.ends standin_tia

.subckt standin_loop target
xfp target fp follower tau=TAU_FP
xfn target fn follower tau=TAU_FN
.ends standin_loop

.subckt standin_dc target
xvint target vint follower tau=1n
.ends standin_dc

.subckt standin_rx outp outn target offset_start=1u offset_tau=1n
xilim1 target ilim1 follower tau=1n
xilim2 target ilim2 follower tau=1n
xios target ios follower tau=1n
xidc target idc follower tau=1n
xout target out follower tau=TAU_OUT
xvref target vref follower tau=1n
xoutp target outp follower tau=1n
xoutn offset_target outn follower tau=1n
boffset offset_target 0 v = v(target) + 0.1 * exp(-max(0, time - {offset_start}) / {offset_tau})
xtia target standin_tia
xos target standin_loop
xdc target standin_dc
.ends standin_rx

.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss pwdn=0 pwdn_until=1
bpwdn pwdn vss v = v(vdd) * {pwdn} * min(1, max(0, ({pwdn_until} + 10n - time) / 10n))
btarget target vss v = 0.5 * (v(vdd) - v(pwdn))
xdut outp outn target standin_rx offset_start={1u + pwdn*1u} offset_tau={TAU_RAMP*(1 - pwdn) + TAU_RELEASE*pwdn}
.ends harness
