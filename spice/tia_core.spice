* tia core: pixel switches, inverter amplifier, feedback and replicas

.subckt tia_core pix0 pix1 pix2 pix3 sum tin fb out vref g0 g1 g2 g3 g0b g1b g2b g3b pwdn vdd vss

* series switches
* each sits in its own p-well in a deep n-well, body tied to its pixel, and the two
* fingers share the sum diffusion, so an off switch couples pixel to sum through one junction
xs0 sum g0 pix0 pix0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 ; 491 ohm at ss_hot, 3.0 ff off coupling at ss_hot
xs1 sum g1 pix1 pix1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 ; 491 ohm at ss_hot, 3.0 ff off coupling at ss_hot
xs2 sum g2 pix2 pix2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 ; 491 ohm at ss_hot, 3.0 ff off coupling at ss_hot
xs3 sum g3 pix3 pix3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 ; 491 ohm at ss_hot, 3.0 ff off coupling at ss_hot

* shunt switches, in the same p-well as the series switch
* two fingers share the vpb diffusion between the pixel's outer strips
xsh0 pix0 g0b vpb pix0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 ; 25 mv at 100 ua and ss_hot, sets isolation
xsh1 pix1 g1b vpb pix1 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 ; 25 mv at 100 ua and ss_hot, sets isolation
xsh2 pix2 g2b vpb pix2 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 ; 25 mv at 100 ua and ss_hot, sets isolation
xsh3 pix3 g3b vpb pix3 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 ; 25 mv at 100 ua and ss_hot, sets isolation

* pixel bias
* each resistor is five straight 25 um strips joined in metal, 129 kohm with their heads
xrb0a pix0 rb0a vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 0.35 um, the narrowest characterised width
xrb0b rb0a rb0b vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb0c rb0b rb0c vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb0d rb0c rb0d vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb0e rb0d vpb vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb1a pix1 rb1a vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb1b rb1a rb1b vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb1c rb1b rb1c vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb1d rb1c rb1d vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb1e rb1d vpb vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb2a pix2 rb2a vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb2b rb2a rb2b vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb2c rb2b rb2c vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb2d rb2c rb2d vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb2e rb2d vpb vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb3a pix3 rb3a vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb3b rb3a rb3b vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb3c rb3b rb3c vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb3d rb3c rb3d vss sky130_fd_pr__res_high_po w=0.35 l=25
xrb3e rb3d vpb vss sky130_fd_pr__res_high_po w=0.35 l=25

* amplifier
* every device is a 1.5 um nmos or 0.75 um pmos finger, so a trip point is set by the finger
* ratio alone and stage gain is the ratio of gain to load fingers.
* stage 1 and the vref replica carry 11 pmos fingers to 16 nmos, where the other inverters
* carry one to one. Their trip point then sits lower and moves less with vdd, and the spread of
* that slope over the corners, which the supply coupling below must match, narrows with it.
* vref still matches stage 1, while stage 1's load keeps the one to one trip point.
xng1 n1 tin vcore vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 ; gm against input noise and cin
xpg1 n1 tin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.25 l=0.35 nf=11 ad=1.305 as=1.305 pd=12.48 ps=12.48 ; 11:16 of the nmos, so the trip point follows vdd less
xnl1 n1 n1 vcore vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74 ; 16:5 fingers, gain near 2.5
xpl1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.35 nf=5 ad=0.6525 as=0.6525 pd=6.24 ps=6.24 ; load ratio as stages 2 and 3
xng2 n2 n1 vcore vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 ; as stage 1
xpg2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=16 ad=1.74 as=1.957 pd=16.64 ps=18.72 ; as stage 1
xnl2 n2 n2 vcore vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74 ; 16:5 fingers
xpl2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.35 nf=5 ad=0.6525 as=0.6525 pd=6.24 ps=6.24 ; 16:5 fingers
xng3 out n2 vcore vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=35.8 ps=39.38 ; drives rf, the limiter and the out wire
xpg3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=20 ad=2.175 as=2.392 pd=20.8 ps=22.88 ; drives rf, the limiter and the out wire
xnl3 out out vcore vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 nf=7 ad=1.74 as=1.74 pd=14.32 ps=14.32 ; 20:7 fingers, keeps the output pole up
xpl3 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 nf=7 ad=0.87 as=0.87 pd=8.32 ps=8.32 ; 20:7 fingers

* supply coupling
* tin must follow the trip point when vdd moves, and the charge for the pixel and input
* capacitance would otherwise come through rf and read as photocurrent. This mim supplies it
* from vdd, sized on the extracted core for the least supply response over the corners.
xcv tin vdd sky130_fd_pr__cap_mim_m3_1 w=3.9 l=4.23 ; 33 fF, with its wiring

* feedback
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=34 ; 8.1 kohm, bandwidth at ff with high resistors, 75.7 dbohm at ff_cold
xcf fb out sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 2 ff, the smallest mim, for loop margin at ss_cold
* cf is kept small because it sets a feedback pole at 1/(2 pi rf cf) and raises the loop
* gain where the input inductor resonates with the amplifier input capacitance

* replicas
xnref vref vref vcore vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 ; copy of xng1 for matching
xpref vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.25 l=0.35 nf=11 ad=1.305 as=1.305 pd=12.48 ps=12.48 ; copy of xpg1 for matching
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pf, holds vref against limiter kickback
xcpb vpb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pf, low impedance under the shunt switches at 500 mhz

* vpb regulator
* vpb follows vref and sources the unselected pixels' steady current through a pmos.
* the tail gate sits on vref, so its current is mirrored off the vref replica, and the sink
* is a diode at vpb, which carries the replica's current per finger in the dark.
* the capacitor holds ga to vdd, so the pass device's gate drive and vpb stay quiet under
* supply ripple, which a miller capacitor to vpb did not do (5 na/mv at ff_hot on psrr).
xntl vtail vref vcore vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; half a replica finger, 6 ua at tt, keeps 50 mv over vdsat at ff_hot
xnfb da vpb vtail vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06 ; long for gain, wide so that its low vgs lifts the tail
xnrf ga vref vtail vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06 ; matches xnfb
xpda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 ; long for gain
xpga ga da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 ; sets ga where the dark pass gate sits, vpb within 2 mv of vref
xpps vpb ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=12 ad=1.305 as=1.5225 pd=12.48 ps=14.56 ; 3 x 100 ua plus the sink at ss_hot, vpb falls 11 mv
xnsk vpb vpb vcore vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 ; 145 ua at tt, its conductance sets the output pole
xcc ga vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=8 ; 0.5 pf, dominant pole at ga, 77 degrees at every corner and load

* power down
xpdn pwdnb pwdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter
xpdp pwdnb pwdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static inverter
xfoot vcore pwdnb vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; 30 mv drop at ff_hot, standard vt for low off leakage
xcfoot vcore vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pf, keeps stage currents off the shared footer

.ends tia_core
