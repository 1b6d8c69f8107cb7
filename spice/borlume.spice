* borlume receiver, top-level wiring

.subckt borlume_loop pix0 pix1 pix2 pix3 sum tin fb source outp outn osp osn imon tdata test_en sel1 sel0 pwdn iref vdd vss wires=1

* blocks
xdec sel1 sel0 pwdn g0 g1 g2 g3 g0b g1b g2b g3b vdd vss sel_decoder
xtia pix0 pix1 pix2 pix3 sum tin fb out vref g0 g1 g2 g3 g0b g1b g2b g3b pwdn vdd vss tia_core
xlim out vref s1p s1n outp outn ilim1 ilim2 vdd vss limiter
xos osp osn s1p s1n ios vdd vss offset_loop
xbias iref pwdn test_en ilim1 ilim2 ios itest idc vdd vss bias
xinj tdata test_en sel1 sel0 pix0 pix1 pix2 pix3 itest vdd vss test_injector
xdc out vref source imon idc pwdn vdd vss dc_cancel

* switch well diodes
* magic extracts no p-well to deep n-well junction, so each drawn switch well gets its diode
* here, once, in schematic and extracted runs alike
xpw0 pix0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26
xpw1 pix1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26
xpw2 pix2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26
xpw3 pix3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.50 perim=20.26

* estimated loads of the routes between blocks and to the pins
cw_out out vss {wires*15f}
cw_vref vref vss {wires*15f}
cw_s1p s1p vss {wires*8f}
cw_s1n s1n vss {wires*8f}
cw_outp outp vss {wires*10f}
cw_outn outn vss {wires*10f}
cw_tin tin vss {wires*10f}
cw_imon imon vss {wires*20f}
.ends borlume_loop

* loops closed: fb and the steady-light source to tin, the offset loop's sense inputs to the outputs
.subckt borlume pix0 pix1 pix2 pix3 sum tin outp outn imon tdata test_en sel1 sel0 pwdn iref vdd vss
xrx pix0 pix1 pix2 pix3 sum tin tin tin outp outn outp outn imon tdata test_en sel1 sel0 pwdn iref vdd vss borlume_loop
.ends borlume
