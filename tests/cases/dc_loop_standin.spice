* stand-in receiver for the steady-light loop bench
* tin has 1 kohm to ground, an integrator of 1 ms / C with a low-pass at F_POLE feeds SIGN times
* 1 ms of current back into tin through the harness's probe, so the loop gain is
* SIGN / (s C (1 + s / w_pole)) at 1 kohm; out and outp follow tin, outn is fixed

.subckt standin tin source
gint 0 integ tin 0 1m
cint integ 0 CAPACITANCE
eint integ2 0 integ 0 1
rlp integ2 lp 1k
clp lp 0 {1/(2*3.14159265358979*F_POLE*1k)}
gsrc 0 source lp 0 {-1m*SIGN}
rsrc source 0 1g
bout out 0 v = 0.7 - 10*v(tin)
.ends standin

.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss sel=0
rpix0 pix0 tin 1
rtin tin vss 1k
xdut tin source standin
vdcprobe tin source dc 0 ac 0
idcprobe vss tin dc 0 ac 0
boutp outp vss v = v(xdut.out)
voutn outn vss 0.7
.ends harness
