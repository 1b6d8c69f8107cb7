* stand-in receiver for the isolation bench, with coupling set by parameter
* every pixel has a resistor to ground (1 kohm unless set), so steady light of 100 ua puts it 100 mV below
* tin, which is held at ground through 1 kohm, and out sums the pixel voltages with weight 1 for the
* selected pixel and couple0 to couple3 for the others

.subckt standin pix0 pix1 pix2 pix3 sum sel=0 couple0=0 couple1=0 couple2=0 couple3=0 load0=1k load1=1k load2=1k load3=1k
r0 pix0 0 {load0}
r1 pix1 0 {load1}
r2 pix2 0 {load2}
r3 pix3 0 {load3}
rsum sum 0 1g
e0 out a pix0 0 {sel == 0 ? 1 : couple0}
e1 a b pix1 0 {sel == 1 ? 1 : couple1}
e2 b c pix2 0 {sel == 2 ? 1 : couple2}
e3 c 0 pix3 0 {sel == 3 ? 1 : couple3}
.ends standin

.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss sel=0
xdut pix0 pix1 pix2 pix3 sum standin sel={sel} couple0=COUPLE0 couple1=COUPLE1 couple2=COUPLE2 couple3=COUPLE3
+ load0=LOAD0 load1=LOAD1 load2=LOAD2 load3=LOAD3
rtin tin 0 1k
.ends harness
