* bench fixtures around the receiver

* photodiode, cathode on pix, photocurrent drawn out by the bench
.subckt photodiode pix vss
cpd pix vss 0.25p
.ends photodiode

* external series inductor, loss for q = 8 at 500 mhz
* vsense reads the current that enters the tia through it
.subckt inductor a b lval=10n
lext a mid {lval}
rext mid sense {2*3.14159265*500e6*lval/8}
vsense sense b 0
.ends inductor

* next stage: cml slicer input pair with 20 ff of wiring on each input
.subckt slicer_load inp inn vss
vsup sup vss 1.8
cwp inp vss 20f
cwn inn vss 20f
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
r1 sup d1 2k
r2 sup d2 2k
itail tail vss 200u
.ends slicer_load

* whole receiver with pins driven as on the board
* fb and tin, and the offset loop's sense inputs osp and osn, come out so that a
* bench can tie them or break a loop there
.subckt harness pix0 pix1 pix2 pix3 sum tin fb outp outn osp osn tdrive vdd vss sel=0 sel_next=-1 sel_at=1 test_en=0 pwdn=0 pwdn_until=1 lval=10n
xpd0 pix0 vss photodiode
xpd1 pix1 vss photodiode
xpd2 pix2 vss photodiode
xpd3 pix3 vss photodiode
xl sum tin inductor lval={lval}
xdut pix0 pix1 pix2 pix3 sum tin fb source outp outn osp osn imon tdata test_en sel1 sel0 pwdn iref vdd vss borlume_loop
xload outp outn vss slicer_load

* the steady-light source reaches tin through a probe that a bench can drive
vdcprobe tin source dc 0 ac 0
idcprobe vss tin dc 0 ac 0

* imon into an adc input, 0.2 V at 100 ua of steady light, read through vimon
vimon imon imon_load 0
rimon imon_load vss 20k

* test data through 50 ohm
rtdata tdrive tdata 50

* static pins through 1 kohm, tracking the supply
* sel moves to sel_next over 10 ns at sel_at, when sel_next is set
* a b source takes a braced expression as text, so each bit is a parameter of its own
.param move = {(sel_next < 0 ? sel : sel_next)}
.param sel1_from = {floor(sel/2)}
.param sel0_from = {sel - 2*floor(sel/2)}
.param sel1_to = {floor(move/2)}
.param sel0_to = {move - 2*floor(move/2)}
bsel1 sel1_drive vss v = v(vdd) * ({sel1_from} + ({sel1_to} - {sel1_from}) * min(1, max(0, (time - {sel_at}) / 10n)))
bsel0 sel0_drive vss v = v(vdd) * ({sel0_from} + ({sel0_to} - {sel0_from}) * min(1, max(0, (time - {sel_at}) / 10n)))
etest test_drive vss vdd vss {test_en}
* pwdn, when set, is released over 10 ns at pwdn_until
bpwdn pwdn_drive vss v = v(vdd) * {pwdn} * min(1, max(0, ({pwdn_until} + 10n - time) / 10n))
rsel1 sel1_drive sel1 1k
rsel0 sel0_drive sel0 1k
rtest test_drive test_en 1k
rpwdn pwdn_drive pwdn 1k

* 50 ua reference into the pin
iref vss iref 50u
.ends harness
