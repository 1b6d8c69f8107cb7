* stand-in receiver for the steady-light recovery bench
* out - vref is the selected pixel's voltage through a high-pass of time constant TAU, each
* pixel has 1 kohm to ground, and the offset loop's state fp - fn is half of out - vref
* only a move from pix0 to pix1 is modelled

.subckt standin_loop level
bfp fp 0 v = 0.25 * v(level)
bfn fn 0 v = -0.25 * v(level)
.ends standin_loop

.subckt standin picked
vvref vref 0 0.7
cpass picked level {TAU/1k}
rpass level 0 1k
bout out 0 v = 0.7 + v(level)
xos level standin_loop
.ends standin

.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss sel=0 sel_next=-1 sel_at=1
rpix0 pix0 vss 1k
rpix1 pix1 vss 1k
rpix2 pix2 vss 1k
rpix3 pix3 vss 1k
rtin tin vss 1k
routp outp vss 1k
routn outn vss 1k
bpicked picked vss v = v(pix0) + {(sel_next < 0 ? 0 : 1)} * min(1, max(0, (time - {sel_at}) / 10n)) * (v(pix1) - v(pix0))
xdut picked standin
.ends harness
