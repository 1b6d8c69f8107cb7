tia core alone, transimpedance at 10 mhz
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}

* pixel 0 selected, static levels as the decoder drives them
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg0b g0b 0 0
vg1b g1b 0 {vdd}
vg2b g2b 0 {vdd}
vg3b g3b 0 {vdd}
vpwdn pwdn 0 0

xpd0 pix0 0 photodiode
xpd1 pix1 0 photodiode
xpd2 pix2 0 photodiode
xpd3 pix3 0 photodiode
xl sum tin inductor lval=10n
xtia pix0 pix1 pix2 pix3 sum tin tin out vref g0 g1 g2 g3 g0b g1b g2b g3b pwdn vdd 0 tia_core

* switch well diodes, written outside the drawn core as in the receiver
xpw0 pix0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26
xpw1 pix1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26
xpw2 pix2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26
xpw3 pix3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26

* limiter input pair as the load on out and vref, with its tail and loads
itail vdd tail 550u
xin s1n out tail vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.35 ad=33.64 as=33.64 pd=232.58 ps=232.58
xref s1p vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.35 ad=33.64 as=33.64 pd=232.58 ps=232.58
rloadn s1n 0 1.6k
rloadp s1p 0 1.6k

iph pix0 0 dc 0 ac 1

.save v(out)

.control
foreach pixel 0 1 2 3
  altermod xpw$pixel:diodeint rs=900
end
ac dec 20 1meg 10g
let zt = db(v(out))
meas ac zt_dbohm find zt at=10meg
.endc
.end
