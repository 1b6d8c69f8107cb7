.subckt limiter in ref s1p s1n outp outn ib1 ib2 vdd vss wires=1

* stage 1 bias, 50 ua in, 550 ua tail
xmb1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror unit, long enough to track the tail
xmt1 tail1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=11 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eleven units, 180 mV across it at ss_cold

* stage 1 pair, in against ref
* the n-well goes to vdd, not to tail1. The body effect then raises the tail node most at the
* fast hot corner, where the pair would otherwise leave saturation.
xm1a s1n in tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.35 ad=33.64 as=33.64 pd=232.58 ps=232.58 $ wide for gm per current at ff_hot
xm1b s1p ref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.35 ad=33.64 as=33.64 pd=232.58 ps=232.58 $ matches xm1a

* stage 1 loads
* the loads return through an nmos and a pmos diode in parallel. Their voltage falls with
* temperature and with a fast pmos, which keeps stage 2 in its headroom at ss_cold and the
* pair saturated at ff_hot.
xr1a s1n cm1 vss sky130_fd_pr__res_high_po w=2.85 l=12.92 $ 1.62 kohm, wide for matching
xr1b s1p cm1 vss sky130_fd_pr__res_high_po w=2.85 l=12.92 $ 1.62 kohm, matches xr1a
xmd1 cm1 cm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 m=3 ad=29 as=29 pd=200.58 ps=200.58 $ wide, near weak inversion for its temperature slope
xmd2 vss vss cm1 cm1 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 m=1 ad=29 as=29 pd=200.58 ps=200.58 $ takes part of the current, tracks the pair threshold

* stage 2 and section bias, 50 ua plus a supply-tracking current
* xsw sits in triode on the stage 1 reference gate, so the current through xrg stops with the
* bias at power-down. That current rises with vdd and as the resistors fall, which keeps the
* drop across the stage 2 loads, and the gain, up at the fast corners.
xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit, wide for a low saturation voltage
xsw supply ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ twice the current it passes, so it stays in triode
xrg supply ib2 vss sky130_fd_pr__res_high_po w=1.41 l=17.37 $ 4.3 kohm at a characterised width, about 240 ua at tt
xmt2 tail2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two units, 0.53 mA at tt, 0.4 to 0.67 mA over corners

* stage 2 pair
xm2a xn s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.17 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ gm for the gain, its gate load on s1 is neutralized
xm2b xp s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.17 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ matches xm2a

* stage 2 loads
xr2a vdd xn vss sky130_fd_pr__res_high_po w=2.85 l=23.2 $ 2.8 kohm, 0.75 V drop at tt
xr2b vdd xp vss sky130_fd_pr__res_high_po w=2.85 l=23.2 $ 2.8 kohm, matches xr2a

* neutralization
* each cap crosses from a stage 2 gate to the opposite drain and cancels the miller charge of
* the pair's gate-drain capacitance on s1p and s1n. Larger caps peak at ss_cold.
xcn1 s1p xp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=2 $ 22 fF, set against peaking at ss_cold
xcn2 s1n xn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=2 $ 22 fF, matches xcn1

* section
* stage 2 and the output stage form a second-order low-pass with q near 0.8. The feedback pair closes
* a loop from the outputs back onto xp and xn, and that loop's gain sets most of f0, so f0 follows
* the mos corner: about 650 mhz at tt, 400 mhz at ss_hot and 1.05 ghz at ff_cold. Stage 1 carries no
* band-limit caps, because a pole there on poly and mim left the slow corners noisy and ff with high
* resistors slow.
xcxa xp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, sets the first pole with xr2a
xcxb xn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcxa

* output stage
xmt4 tail4 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ one stage 2 unit
xm4a outn xp tail4 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ near weak inversion for gm per current
xm4b outp xn tail4 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xm4a

* output loads
* the resistors set the common mode. The diodes carry their own tail, so they add conductance to the
* difference signal, about as much as the resistors at tt, without moving the level that the offset
* loop senses. At the 0.42 um minimum width the chain's .noise returns nan at ff_hot.
xr4a vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=31.4 $ 3.7 kohm, output level near that of xp and xn
xr4b vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=31.4 $ 3.7 kohm, matches xr4a
xmtd taild ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half a unit
xmda outn outn taild vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, for output gain against xm4a
xmdb outp outp taild vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xmda
xc4a outp vss sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 370 fF, second pole with the diodes
xc4b outn vss sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ matches xc4a

* section feedback
xmtf tailf ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half a unit
xmfa xp outp tailf vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ sets q, narrow for a low gm
xmfb xn outn tailf vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matches xmfa
xmsa xp ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one stage 1 unit, returns most of the feedback current
xmsb xn ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmsa

* wires
cw_tail1 tail1 vss {wires*5f}
cw_tail2 tail2 vss {wires*5f}
cw_cm1 cm1 vss {wires*5f}
cw_tail4 tail4 vss {wires*5f}
cw_taild taild vss {wires*5f}
cw_tailf tailf vss {wires*5f}
cw_xp xp vss {wires*8f}
cw_xn xn vss {wires*8f}
.ends limiter
