* stand-in receiver for the isolation bench, with coupling set by parameter
* every pixel has 1 kohm to ground, and out sums the pixel voltages with weight 1 for the
* selected pixel and couple0 to couple3 for the others

.subckt standin pix0 pix1 pix2 pix3 sum sel=0 couple0=0 couple1=0 couple2=0 couple3=0
r0 pix0 0 1k
r1 pix1 0 1k
r2 pix2 0 1k
r3 pix3 0 1k
rsum sum 0 1g
e0 out a pix0 0 {sel == 0 ? 1 : couple0}
e1 a b pix1 0 {sel == 1 ? 1 : couple1}
e2 b c pix2 0 {sel == 2 ? 1 : couple2}
e3 c 0 pix3 0 {sel == 3 ? 1 : couple3}
.ends standin

.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss sel=0
xdut pix0 pix1 pix2 pix3 sum standin sel={sel} couple0=COUPLE0 couple1=COUPLE1 couple2=COUPLE2 couple3=COUPLE3
.ends harness
