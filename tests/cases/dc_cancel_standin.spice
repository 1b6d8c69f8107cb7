* stand-ins for dc_cancel and the bias block, with a known loop and a known noise
.param gm=1u gs=100u cint=10p rnoise=1k

.subckt bias iref pwdn test_en ilim1 ilim2 ios itest idc vdd vss
riref iref vss 10k
ridc vdd idc 100k
.ends bias

* integrator gm into cint, source gs from it, so the crossing is rtia gm gs / (2 pi cint)
* the noise resistor sees tin on both ends at dc and only adds its 4kT/R into tin
.subckt dc_cancel out vref tin imon ibias pwdn vdd vss
gota vss vint out vref {gm}
cint vint vss {cint}
rleak vint vss 1g
gsource vdd tin vint vss {gs}
ecopy copy vss tin vss 1
rnoise tin copy {rnoise}
.ends dc_cancel
