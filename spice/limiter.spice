.subckt limiter in ref s1p s1n outp outn ib1 ib2 vdd vss

* stage 1 bias, 50 ua in, 550 ua tail
xmb1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ mirror unit, 1 um so that the tail current moves less with its drop
xmt1 tail1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 m=11 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ eleven units, 0.46 to 0.61 mA, wide for 60 mV above saturation at ss_cold

* stage 1 pair, in against ref
* the n-well goes to vdd, not to tail1. The body effect then raises the tail node most at the
* fast hot corner, where the pair would otherwise leave saturation.
xm1a s1n in tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.35 nf=8 ad=16.82 as=33.64 pd=118.32 ps=236.64 $ wide for gm per current at ff_hot
xm1b s1p ref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.35 nf=8 ad=16.82 as=33.64 pd=118.32 ps=236.64 $ matches xm1a

* stage 1 loads
* the loads return through an nmos and a pmos diode in parallel. Their voltage falls with
* temperature and with a fast pmos, which keeps stage 2 in its headroom at ss_cold and the
* pair saturated at ff_hot.
xr1a s1n cm1 vss sky130_fd_pr__res_high_po w=2.85 l=9.45 $ 1.22 kohm, wide for matching, low so that the pair stays saturated at ff with high resistors
xr1b s1p cm1 vss sky130_fd_pr__res_high_po w=2.85 l=9.45 $ 1.22 kohm, matches xr1a
xmd1 cm1 cm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 m=3 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ wide, near weak inversion for its temperature slope
xmd2 vss vss cm1 cm1 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ takes part of the current, tracks the pair threshold, 0.5 um for a threshold that keeps it 100 mV above saturation

* stage 2 and section bias, 50 ua plus a supply-tracking current
* xsw sits in triode on the stage 1 reference gate, so the current through xrg stops with the
* bias at power-down. That current rises with vdd and as the resistors fall, which keeps the
* drop across the stage 2 loads, and the gain, up at the fast corners.
xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 m=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ mirror unit, four 96 um devices, wide for a low saturation voltage
xsw supply ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ twice the current it passes, so it stays in triode
xrg supply ib2 vss sky130_fd_pr__res_high_po w=1.41 l=17.37 $ 4.3 kohm at a characterised width, about 270 ua at tt
xmt2 tail2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 m=8 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ two units, 0.58 mA at tt, 0.43 to 0.71 mA over corners

* stage 2 pair
xm2a xn s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=88 l=0.17 ad=12.76 as=25.52 pd=90.32 ps=180.64 $ wide for gm and a low gate drive, which leaves the tail its headroom; its gate load on s1 is neutralized
xm2b xp s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=88 l=0.17 ad=12.76 as=25.52 pd=90.32 ps=180.64 $ matches xm2a

* stage 2 loads
xr2a vdd xn vss sky130_fd_pr__res_high_po w=2.85 l=23.2 $ 2.8 kohm, 0.8 V drop at tt
xr2b vdd xp vss sky130_fd_pr__res_high_po w=2.85 l=23.2 $ 2.8 kohm, matches xr2a

* neutralization
* each cap crosses from a stage 2 gate to the opposite drain and cancels the miller charge of
* the pair's gate-drain capacitance on s1p and s1n. Larger caps peak at ss_cold.
xcn1 s1p xp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=4 $ 45 fF for the wide pair, 0.5 dB of peaking at ss_cold
xcn2 s1n xn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=4 $ 45 fF, matches xcn1

* section
* stage 2 and the output stage form a second-order low-pass, whose pair of poles has a q of 0.95 to
* 1.51 in the model's fit of the limiter. The feedback pair closes a loop from the outputs back onto xp
* and xn, and that loop's gain sets most of f0, so f0 follows the mos corner: about 680 mhz at tt,
* 450 mhz at ss_hot and 1.05 ghz at ff_cold. Stage 1 carries no band-limit caps, because a pole there on poly
* and mim left the slow corners noisy and ff with high resistors slow.
xcxa xp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, sets the first pole with xr2a
xcxb xn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcxa

* output stage
xmt4 tail4 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 m=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ one stage 2 unit
xm4a outn xp tail4 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ near weak inversion for gm per current
xm4b outp xn tail4 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches xm4a

* output loads
* the resistors set the common mode. The diodes carry their own tail, so they add conductance to the
* difference signal, about as much as the resistors at tt, without moving the level that the offset
* loop senses. At the 0.42 um minimum width the chain's .noise returns nan at ff_hot.
xr4a vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=27.7 $ 3.3 kohm, output level 0.08 to 0.12 V above that of xp and xn, low enough for the offset loop's pair and high enough for the diode and feedback tails
xr4b vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=27.7 $ 3.3 kohm, matches xr4a
xmtd taild ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.35 ad=20.88 as=27.84 pd=145.74 ps=194.32 $ three eighths of a unit
xmda outn outn taild vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.5 um, whose lower threshold leaves the tail its headroom, sized for output gain against xm4a
xmdb outp outp taild vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xmda
xc4a outp vss sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 370 fF, second pole with the diodes
xc4b outn vss sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ matches xc4a

* section feedback
xmtf tailf ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.35 ad=20.88 as=27.84 pd=145.74 ps=194.32 $ three eighths of a unit
xmfa xp outp tailf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets q, sized for a low gm, 0.5 um for the lower threshold
xmfb xn outn tailf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xmfa
xmsa xp ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ one stage 1 unit, returns most of the feedback current
xmsb xn ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches xmsa

.ends limiter
