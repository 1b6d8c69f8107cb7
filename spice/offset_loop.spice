.subckt offset_loop osp osn s1p s1n ios vdd vss wires=1

* sense resistors
* each 1 mohm is drawn as eight segments so that its substrate capacitance is spread along
* the strip and not lumped on outp and outn
xrp1 osp fp1 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp2 fp1 fp2 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp3 fp2 fp3 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp4 fp3 fp4 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp5 fp4 fp5 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp6 fp5 fp6 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp7 fp6 fp7 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp8 fp7 fp vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn1 osn fn1 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn4 fn3 fn4 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn5 fn4 fn5 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn6 fn5 fn6 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn7 fn6 fn7 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn8 fn7 fn vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment

* level shift
* the 9.0 mohm legs put fp and fn at 0.9 of the output common mode. Without them the pair
* drains on s1p and s1n leave saturation at ff_hot.
xrbp fp vss vss sky130_fd_pr__res_high_po w=0.35 l=9000 $ 9.0 mohm, ratio against the sense string
xrbn fn vss vss sky130_fd_pr__res_high_po w=0.35 l=9000 $ 9.0 mohm, matches xrbp

* low-pass, one floating cap so that the common mode follows the outputs at start-up
xc fp fn sky130_fd_pr__cap_mim_m3_1 w=96.5 l=96.5 $ 18.6 pF, high-pass corner at most 250 kHz at ff_cold

* bias, 50 ua in
xmd ios ios vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror unit, lvt for the tail headroom at ss_hot
xmt tail ios vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 800 ua tail
xmf feed ios vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit feeds the pmos diode
xmp feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ one eighth of a return source

* transconductor, fp steers current out of s1p
xm1 s1p fp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5.5 mV offset at 3 sigma, gm twice that of stage 1
xm2 s1n fn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches xm1

* returned standing current
xmrp s1p feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 ua, long for low gm, narrow for the load on s1p
xmrn s1n feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmrp

* wires
cw_fp fp vss {wires*10f}
cw_fn fn vss {wires*10f}
cw_tail tail vss {wires*5f}
.ends offset_loop
