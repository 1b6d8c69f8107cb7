* test current injector
.subckt test_injector tdata test_en sel1 sel0 pix0 pix1 pix2 pix3 itail vdd vss wires=1

* enable
* static logic is standard devices for low leakage at 125 C, the data path is lvt for its edges
xn_test_b test_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xp_test_b test_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width, static

* data buffer, both pair gates low while test_en is low
xn_tdata_b tdata_b tdata vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the 50 ohm pin drives it
xp_tdata_b tdata_b tdata vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width
xn_dataa gate_data tdata_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one small gate
xn_datab gate_data test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one small gate
xp_dataa data_mid tdata_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, edges well inside a bit at ss_cold
xp_datab gate_data test_b data_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xn_dumpa gate_dump tdata vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one small gate
xn_dumpb gate_dump test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one small gate
xp_dumpa dump_mid tdata vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, edges well inside a bit at ss_cold
xp_dumpb gate_dump test_b dump_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series

* pair, the tail is the bias block's 10 ua mirror output on itail
* both sides switch fully and see the same switch drop ahead of a tia-level node, so itail stays put
xn_data data gate_data itail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch in triode, 50 mV at 10 ua at ss_cold
xn_dump dump gate_dump itail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xn_data
xn_dump_steer vdump test_en dump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a steering switch

* dump level, a replica of the tia input trip point
* two fingers of the core's 1.5 um nmos and 0.75 um pmos, and the core's footer width per finger
xn_rep vdump vdump rep_foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ two core fingers, 10 ua moves vdump by 25 mV
xp_rep vdump vdump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ core finger ratio
xn_foot rep_foot test_en vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ core footer width per finger, same drop

* select decode, own copy so that a stuck selector fails the test
xn_s1b s1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xp_s1b s1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width, static
xn_s0b s0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xp_s0b s0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width, static
xsteer0 sel1 sel0 test_b steer0 vdd vss test_injector_nor3
xsteer1 sel1 s0b test_b steer1 vdd vss test_injector_nor3
xsteer2 s1b sel0 test_b steer2 vdd vss test_injector_nor3
xsteer3 s1b s0b test_b steer3 vdd vss test_injector_nor3

* steering onto the selected pixel, ahead of its series switch
xn_pix0 pix0 steer0 data vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 fF on the pixel when off, 50 mV at 10 ua at ss_cold
xn_pix1 pix1 steer1 data vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 fF on the pixel when off, 50 mV at 10 ua at ss_cold
xn_pix2 pix2 steer2 data vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 fF on the pixel when off, 50 mV at 10 ua at ss_cold
xn_pix3 pix3 steer3 data vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 fF on the pixel when off, 50 mV at 10 ua at ss_cold

* data node held at vdd while test_en is low
* every steering gate then sits far below both its terminals, and the pixels see junction leakage only
xp_hold data test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, standard pmos for low leakage in test mode

* estimated wire loads, set wires=0 once drawn
cw_data data vss {wires*10f}
cw_vdump vdump vss {wires*5f}
.ends test_injector

.subckt test_injector_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpa pa a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, static
xpb pb b pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, static
xpc y c pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, static
.ends test_injector_nor3
