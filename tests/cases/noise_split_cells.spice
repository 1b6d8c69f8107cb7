* cells for the noise split tests, written for the test and never simulated
* fingers with drain and source swapped, a continuation line, comment tails, a switch body
* on a signal net and a kit resistor, in a cell placed twice

.subckt stage in out bias vdd vss wires=1
* gain device in two fingers
xn1a out in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; first finger
xn1b tail in out vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 $ second finger, drain and source swapped
xn2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 m=3
xp1 out out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs in bias out in sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xr out vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
cw out vss {wires * 5f}
.ends stage

.subckt top in out vdd vss
xs1 in mid bias vdd vss stage
xs2 mid out bias vdd vss stage
xm bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends top

xt in out vdd 0 top
