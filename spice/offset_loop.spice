.subckt offset_loop osp osn s1p s1n ios vdd vss

* sense resistors
* each 2 mohm is written as sixteen segments, so that its substrate capacitance is spread along
* the strip and not lumped on outp and outn
xrp1 osp fp1 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp2 fp1 fp2 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp3 fp2 fp3 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp4 fp3 fp4 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp5 fp4 fp5 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp6 fp5 fp6 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp7 fp6 fp7 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp8 fp7 fp8 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp9 fp8 fp9 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp10 fp9 fp10 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp11 fp10 fp11 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp12 fp11 fp12 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp13 fp12 fp13 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp14 fp13 fp14 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp15 fp14 fp15 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrp16 fp15 fp vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn1 osn fn1 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn4 fn3 fn4 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn5 fn4 fn5 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn6 fn5 fn6 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn7 fn6 fn7 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn8 fn7 fn8 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn9 fn8 fn9 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn10 fn9 fn10 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn11 fn10 fn11 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn12 fn11 fn12 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn13 fn12 fn13 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn14 fn13 fn14 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn15 fn14 fn15 vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment
xrn16 fn15 fn vss sky130_fd_pr__res_high_po w=0.35 l=124.86 $ 125 kohm segment

* low-pass
* one floating cap, so that the common mode follows the outputs at start-up
xc fp fn sky130_fd_pr__cap_mim_m3_1 w=78.4 l=78.4 $ 12.3 pF, with 2 mohm a high-pass corner of 240 khz at ff_cold

* bias, 50 ua in
* junction areas and perimeters of every mos here are those of its drawn fingers
xmd ios ios vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ mirror unit, lvt for the tail headroom at ss_hot
xmt tail ios vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=16 ad=2.9 as=3.08 pd=20.58 ps=21.87 $ 800 ua tail
xmf feed ios vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one unit feeds the pmos diode
xmp feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=1 ad=1.54 as=1.54 pd=11.18 ps=11.18 $ 1 to 7.55 against a return, which holds the stage-1 level at ff_hot

* transconductor, fp steers current out of s1p
* the gates sit at the output common mode. The drains keep at least 0.23 V above saturation
* at ff_hot, so the pair needs no level shift.
xm1 s1p fp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=8 ad=8.7 as=8.7 pd=62.32 ps=62.32 $ 5.5 mV offset at 3 sigma, gm twice that of stage 1
xm2 s1n fn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=8 ad=8.7 as=8.7 pd=62.32 ps=62.32 $ matches xm1

* returned standing current
xmrp s1p feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45 $ 400 ua, long for low gm, wide enough to stay saturated at ss_hot
xmrn s1n feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ matches xmrp

.ends offset_loop
