.subckt dc_cancel out vref tin imon ibias pwdn vdd vss

* bias, 10 ua sunk by the bias block
xpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the bias block's pmos units
xpf nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 8 ua into the nmos diode
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, 8 ua

* integrator tail reference
xnt pt nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 ua
xpcb ncas pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as xt, feeds the cascode bias
xnc1 ncas ncas nc2 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two diodes, two gate drops
xnc2 nc2 nc2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as xt

* input filter
* keeps the pair's gate capacitance and the data off out
xrfo out outf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kohm
xrfr vref vreff vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches xrfo

* integrator transconductor
* the split source resistor widens the linear range to about 0.35 V, so the integrator
* slews only briefly after a step of light, and the one tail adds no offset
xt tail pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 0.66 ua at tt, wide and short for a low vdsat at ss_cold
xrd1 tail s1 vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 0.5 mohm
xrd2 tail s2 vss sky130_fd_pr__res_high_po w=0.35 l=550 $ 2 % over xrd1, about +2.8 mV of offset, for less current in the dark
xm1 d1 outf s1 s1 sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large for offset, well on its source
xm2 d2 vreff s2 s2 sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xm1

* mirrors, each side halved at the output
* every unit has its own source resistor, about three times its 1/gm, which cuts the
* mirrors' share of the integrator offset by more than half at little cost in phase
xn1a d1 d1 e1a vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, short for a low gate drop
xr1a e1a vss vss sky130_fd_pr__res_high_po w=0.35 l=810 $ 0.75 mohm, 0.11 V at 0.15 ua
xn1b d1 d1 e1b vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xr1b e1b vss vss sky130_fd_pr__res_high_po w=0.35 l=810
xn2a d2 d2 e2a vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xr2a e2a vss vss sky130_fd_pr__res_high_po w=0.35 l=810
xn2b d2 d2 e2b vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xr2b e2b vss vss sky130_fd_pr__res_high_po w=0.35 l=810
xn1o pm d1 e1o vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xr1o e1o vss vss sky130_fd_pr__res_high_po w=0.35 l=810
xn2o n2c d2 e2o vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, sinks as out rises
xr2o e2o vss vss sky130_fd_pr__res_high_po w=0.35 l=810
xn2c vint ncas n2c vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, holds xn2o at the diode's drain voltage
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard pmos, matches better
xpo vint pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpm

* integrator, returned to vdd so that vdd - vint is the gate drive
xcint vint vdd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF, loop corner near 30 khz at tt

* main source
* xam holds vs at vint, so rs carries (vdd - vint)/rs. The ten sinks draw 80 ua of that
* through rs, which leaves a dead band of about 0.24 V at tt, so the source stays off
* while the integrator output sits a little below vdd in the dark.
xrs1 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit, 28 kohm
xrs2 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs3 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs4 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs5 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs6 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs7 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs8 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs9 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xrs10 vdd vs vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xz1 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz2 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz3 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz4 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz5 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz6 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz7 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz8 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz9 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xz10 vs nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xam vs vint gate nb vdd vss dc_cancel_amp
xcg gate vs sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, holds the gate drive against noise and ripple above the amplifier's band
xcs vs vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, the drain wells sit on vs, which must not follow vdd at 100 mhz
xp1 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit, drains shared for the load on tin, 0.5 um against leakage at ff_hot
xp2 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp3 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp4 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp5 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp6 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp7 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp8 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp9 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit
xp10 tin gate vs vs sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit

* monitor copy, one unit of each
xrsc vdd vsc vss sky130_fd_pr__res_high_po w=1.41 l=126 $ unit
xzc vsc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xac vsc vint gatec nb vdd vss dc_cancel_amp
xcgc gatec vsc sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ as xcg
xpc imon gatec vsc vsc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ unit

* hold
* run is high once the bias current flows and pwdn is low. Until then vint and both
* gates sit at vdd, so the sources are off at the supply ramp and at power-down.
xnr ready_b nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on once the bias current flows
xpr ready_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, well under a microampere
xnn1 run ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor2, minimum
xnn2 run pwdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor2, minimum
xpn1 nor_mid ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nor2, two in series
xpn2 run pwdn nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nor2, two in series
xsh1 vint run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard and long, its leakage is an integrator offset
xsh2 gate run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, carries no dc
xsh3 gatec run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, carries no dc

.ends dc_cancel

* regulation amplifier, forces vs to vint
* the pull-up side is mirrored at twice the pull-down ratio, so the output rails to vdd
* once vs falls to vint
.subckt dc_cancel_amp vs vint gate nb vdd vss
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
xa1 a1 vs tail vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large for offset
xa2 a2 vint tail vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xa1
xl1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sixteen times xl1o, large because the mirrors set the monitor error
xl2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight times xl2o
xl1o b1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sixteenth, low gm against the gate cap
xl2oa gate a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, one eighth, pulls the gate to vdd
xl2ob gate a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xno gate b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the gate down as vs rises
.ends dc_cancel_amp
