model parameters: tia core open loop and pixel switch
.include header.spice
.include cells.spice
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
iref 0 iref 50u
vtdata tdata 0 0
xdut pix0 pix1 pix2 pix3 sum tin_core fb tin_core outp outn outp outn imon tdata 0 0 0 0 iref vdd 0 borlume_loop
rimon imon 0 20k
xpd0 pix0 0 photodiode
xpd1 pix1 0 photodiode
xpd2 pix2 0 photodiode
xpd3 pix3 0 photodiode
xload outp outn 0 slicer_load

* tia loop opened at tin
* lbreak closes it at dc, cfb holds fb at ac ground, vdrive drives tin
* the tin current is read through vtin, because the drive capacitor's own
* current is the difference of two nearly equal voltages
lbreak fb tin 1k
cfb fb fbgnd 1k
vfb fbgnd 0 0
cdrive tin drive 1k
vdrive drive 0 0 ac 1
vtin tin tin_core 0

* sum held at the dc level of tin
esum sumhold 0 fb 0 1
vsum sum sumhold 0 ac 0

* small current from sum into pixel 0, and the photocurrent
isw sum pix0 0
iph pix0 0 0 ac 0

.control
set num_threads=1
set filetype=ascii
foreach pixel 0 1 2 3
  altermod xdut.xpw$pixel:diodeint rs=900
end

* dc levels that the limiter sees
op
echo "out_level = $&v(xdut.out)"
echo "ref_level = $&v(xdut.vref)"

* switch resistance from a 1 ua step
dc isw 0 1u 1u
let ron = (v(pix0)[1] - v(sum)[1] - v(pix0)[0] + v(sum)[0]) / 1u
echo "switch_ron_ohm = $&ron"
alter isw dc=0

* core and feedback network with tin driven
ac dec 20 1meg 20g
let core_gain = v(xdut.out)/v(tin)
let core_admittance = i(vtin)/v(tin)
let feedback_admittance = i(vfb)/v(xdut.out)
write model_core.raw core_gain core_admittance feedback_admittance

* pixel node with sum held, then sum driven
alter vdrive acmag=0
alter iph acmag=1
ac dec 20 1meg 20g
let pixel_voltage = v(pix0)
write model_pixel.raw pixel_voltage
alter iph acmag=0
alter vsum acmag=1
ac dec 20 1meg 20g
let switch_transfer = v(pix0)
let sum_admittance = -i(vsum)
write model_sum.raw switch_transfer sum_admittance
alter vsum acmag=0
alter vdrive acmag=1

* core input noise with tin held, and the reference's own noise
noise v(xdut.out) vdrive dec 20 1meg 20g
setplot previous
write model_noise_core.raw inoise_spectrum
noise v(xdut.vref) vdrive dec 20 1meg 20g
setplot previous
write model_noise_vref.raw onoise_spectrum
.endc
.end
