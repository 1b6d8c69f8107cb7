tia isolation at 500 mhz, selected pixel against the unselected ones
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0
.csparam sel={sel}
vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel={sel}

* photocurrent drawn out of each pixel
iph0 pix0 0 dc 0 ac 0
iph1 pix1 0 dc 0 ac 0
iph2 pix2 0 dc 0 ac 0
iph3 pix3 0 dc 0 ac 0

.save v(xh.xdut.out) v(pix0) v(pix1) v(pix2) v(pix3) v(sum) v(tin)

.include $ROOT/benches/well_diodes.control
.control
* gain from each pixel in turn, then again with 100 ua of steady light on every unselected pixel
let gain = vector(8)
let drop = vector(4)
let level = vector(4)
let bright = 0
while bright < 2
  if bright = 1
    if sel <> 0
      alter @iph0[dc] = 100u
    end
    if sel <> 1
      alter @iph1[dc] = 100u
    end
    if sel <> 2
      alter @iph2[dc] = 100u
    end
    if sel <> 3
      alter @iph3[dc] = 100u
    end
    op
    let level[0] = v(pix0) - v(tin)
    let level[1] = v(pix1) - v(tin)
    let level[2] = v(pix2) - v(tin)
    let level[3] = v(pix3) - v(tin)
  end
  let k = 0
  while k < 4
    alter @iph0[acmag] = 0
    alter @iph1[acmag] = 0
    alter @iph2[acmag] = 0
    alter @iph3[acmag] = 0
    if k = 0
      alter @iph0[acmag] = 1
    end
    if k = 1
      alter @iph1[acmag] = 1
    end
    if k = 2
      alter @iph2[acmag] = 1
    end
    if k = 3
      alter @iph3[acmag] = 1
    end
    ac lin 50 10meg 500meg
    let h = mag(v(xh.xdut.out))
    let gain[4*bright+k] = h[49]
    if bright = 0
      if k = 0
        let d = mag(v(pix0)-v(sum))
      end
      if k = 1
        let d = mag(v(pix1)-v(sum))
      end
      if k = 2
        let d = mag(v(pix2)-v(sum))
      end
      if k = 3
        let d = mag(v(pix3)-v(sum))
      end
      let drop[k] = d[0]
    end
    let k = k + 1
  end
  let bright = bright + 1
end

* worst unselected pixel, dark and bright
let iso = 1000
let isob = 1000
let pixel_offset = 0
let k = 0
while k < 4
  if k <> sel
    let offset_mv = 1000*level[k]
    if k = 0
      echo "pix0_tin_mv = $&offset_mv"
    end
    if k = 1
      echo "pix1_tin_mv = $&offset_mv"
    end
    if k = 2
      echo "pix2_tin_mv = $&offset_mv"
    end
    if k = 3
      echo "pix3_tin_mv = $&offset_mv"
    end
    if abs(offset_mv) > pixel_offset
      let pixel_offset = abs(offset_mv)
    end
    let x = db(gain[sel]/gain[k])
    let xb = db(gain[4+sel]/gain[4+k])
    if x < iso
      let iso = x
    end
    if xb < isob
      let isob = xb
    end
  end
  let k = k + 1
end

* nearly all of the 10 mhz photocurrent passes the selected switch
let ron = drop[sel]
echo "iso_db = $&iso"
echo "iso_ambient_db = $&isob"
echo "pixel_offset_mv = $&pixel_offset"
echo "ron_ohm = $&ron"
.endc
.end
