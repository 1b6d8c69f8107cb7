.subckt limiter in ref s1p s1n outp outn ib1 ib2 vdd vss wires=1

* stage 1 bias, 50 ua in, 400 ua tail
xmb1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror unit, long enough to track the tail
xmt1 tail1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight units, wide for a small drop below vdd at ss_cold

* stage 1 pair, in against ref
* the n-well goes to vdd, not to tail1. The body effect then raises the tail node most at the
* fast hot corner, where the pair would otherwise leave saturation.
xm1a s1n in tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matching and a low gate drive against the tail headroom
xm1b s1p ref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches xm1a

* stage 1 loads
* the loads return through an nmos and a pmos diode in parallel. Their voltage falls with
* temperature and with a fast pmos, which keeps stage 2 in its headroom at ss_cold and the
* pair saturated at ff_hot.
xr1a s1n cm1 vss sky130_fd_pr__res_high_po w=2.85 l=14.53 $ 1.8 kohm, wide for matching
xr1b s1p cm1 vss sky130_fd_pr__res_high_po w=2.85 l=14.53 $ 1.8 kohm, matches xr1a
xmd1 cm1 cm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 m=2 ad=29 as=29 pd=200.58 ps=200.58 $ wide, near weak inversion for its temperature slope
xmd2 cm1 vss vss cm1 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 m=1 ad=29 as=29 pd=200.58 ps=200.58 $ takes about a third of the current, tracks the pair threshold

* stage 2 bias, 50 ua in, 800 ua tail
xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit, wide for a low saturation voltage
xmt2 tail2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 m=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 16 units, wide for headroom below the pair

* stage 2 pair
xm2a outn s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gain against the load on s1, l above minimum for output resistance
xm2b outp s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xm2a

* stage 2 loads
xr2a vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=12.77 $ 1.6 kohm, output pole with the slicer load
xr2b vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=12.77 $ 1.6 kohm, matches xr2a

* neutralization
* each cap crosses from a stage 2 gate to the opposite drain and cancels most of the miller
* charge of the pair's gate-drain overlap on s1p and s1n
xcn1 s1p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, near the overlap capacitance of xm2a
xcn2 s1n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, matches xcn1

* wires
cw_tail1 tail1 vss {wires*5f}
cw_tail2 tail2 vss {wires*5f}
cw_cm1 cm1 vss {wires*5f}
.ends limiter
