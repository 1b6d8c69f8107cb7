* stand-in receiver for the photocurrent monitor bench
* imon carries RATIO of the current drawn out of pix0 plus OFFSET, read as the harness reads it

.subckt standin
vout out 0 0.72
vvref vref 0 0.7
.ends standin

.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss sel=0
rpix0 pix0 vss 1k
rtin tin vss 1k
routp outp vss 1k
routn outn vss 1k
xdut standin
bsource vss imon i = RATIO * (-v(pix0)) / 1k + OFFSET
vimon imon imon_load 0
rimon imon_load vss 20k
.ends harness
