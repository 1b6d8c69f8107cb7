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
xmd2 cm1 vss vss cm1 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 m=1 ad=29 as=29 pd=200.58 ps=200.58 $ takes part of the current, tracks the pair threshold

* stage 2 bias, 50 ua plus a supply-tracking current, times four
* xsw sits in triode on the stage 1 reference gate, so the current through xrg stops with the
* bias at power-down. That current rises with vdd and as the resistors fall, which keeps the
* drop across the stage 2 loads, and the gain, up at the fast corners.
xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit, wide for a low saturation voltage
xsw supply ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ twice the current it passes, so it stays in triode
xrg supply ib2 vss sky130_fd_pr__res_high_po w=1.41 l=17.37 $ 4.3 kohm at a characterised width, about 240 ua at tt
xmt2 tail2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four units, 1.0 mA at tt, 0.8 to 1.3 mA over corners

* stage 2 pair
xm2a outn s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.17 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ gm for the gain, its gate load on s1 is neutralized
xm2b outp s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.17 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ matches xm2a

* stage 2 loads
xr2a vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=11 $ 1.4 kohm, output pole with the slicer load
xr2b vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=11 $ 1.4 kohm, matches xr2a

* neutralization
* each cap crosses from a stage 2 gate to the opposite drain and cancels the miller charge of
* the pair's gate-drain capacitance on s1p and s1n. Larger caps peak at ss_cold.
xcn1 s1p outp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=2 $ 22 fF, set against peaking at ss_cold
xcn2 s1n outn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=2 $ 22 fF, matches xcn1

* band limit
* these caps bring the stage 1 pole down beside the tia's own, to cut the noise above 500 mhz that
* sets the sensitivity. The pole follows the pair's own output resistance, so it falls most at the
* slow corners, where that noise is highest, and least at ff with high resistors, where the tia is slowest.
xcb1 s1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, stage 1 pole near 0.65 GHz at tt, bottom plate on vss
xcb2 s1n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcb1

* wires
cw_tail1 tail1 vss {wires*5f}
cw_tail2 tail2 vss {wires*5f}
cw_cm1 cm1 vss {wires*5f}
.ends limiter
