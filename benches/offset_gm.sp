offset loop alone, transconductance from the sense inputs into the stage-1 outputs
vdd vdd 0 {vdd}

* bias current from the bias block's mirror
iios vdd ios dc 50u

* sense inputs at the output common mode, stage-1 outputs held at their operating level
vosp osp 0 dc {vcm} ac 0.5
vosn osn 0 dc {vcm} ac -0.5
vs1p s1p 0 dc {vs1}
vs1n s1n 0 dc {vs1}
xos osp osn s1p s1n ios vdd 0 offset_loop

.control
ac dec 10 1 10
let gm_ms = 1000*abs(real(i(vs1n)[0] - i(vs1p)[0]))
echo "gm_ms = $&gm_ms"
.endc
.end
