limiter alone, differential gain at 10 mhz into the slicer and the offset loop's sense inputs
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}

* bias block's currents, 50 ua sunk from ib1 and 50 ua sourced into ib2
iib1 ib1 0 dc 50u
iib2 vdd ib2 dc 50u

* both inputs at the core's level, driven in antiphase
vin in 0 dc {vin} ac 0.5
vref ref 0 dc {vin} ac -0.5

* stage-1 outputs left to the limiter, the offset loop absent
xlim in ref s1p s1n outp outn ib1 ib2 vdd 0 limiter

* slicer, and the offset loop's sense inputs as their port wiring and first strip
xload outp outn 0 slicer_load
csensep outp 0 10f
csensen outn 0 10f

.control
ac dec 50 1meg 20g
let response = db(v(outp) - v(outn))

* a failed measure keeps its old value, so every result starts at zero
let gain = 0
let bw = 0
meas ac gain find response at=10meg
let relative = response - gain
meas ac bw when relative=-3 fall=1 from=10meg

if gain > 0
  let gain_db = gain
  echo "gain_db = $&gain_db"
end
if bw > 0
  let bw_mhz = bw/1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
