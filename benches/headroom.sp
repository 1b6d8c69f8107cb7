drain headroom of the signal path and its bias, dark or under steady light
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0

.param steady=0
ilight pix0 0 dc {steady}

.save v(vdd)

.include $ROOT/benches/well_diodes.control
.control
op

* vds and vdsat as ngspice gives them, positive in each device's own polarity

* tia core
foreach device xng1 xnl1 xng2 xnl2 xng3 xnl3 xnref xntl xnfb xnrf xnsk
  let vds = @m.xh.xdut.xtia.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xtia.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "vds_xtia_$device = $&vds"
  echo "vdsat_xtia_$device = $&vdsat"
end
foreach device xpg1 xpl1 xpg2 xpl2 xpg3 xpl3 xpref xpda xpga xpps
  let vds = @m.xh.xdut.xtia.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xtia.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xtia_$device = $&vds"
  echo "vdsat_xtia_$device = $&vdsat"
end
foreach device xfoot
  let vds = @m.xh.xdut.xtia.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xh.xdut.xtia.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_xtia_$device = $&vds"
  echo "vdsat_xtia_$device = $&vdsat"
end

* limiter
foreach device xmb1 xmt1 xm1a xm1b xmd2 xsw xmsa xmsb
  let vds = @m.xh.xdut.xlim.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xlim.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xlim_$device = $&vds"
  echo "vdsat_xlim_$device = $&vdsat"
end
foreach device xmd1 xmb2 xmt2 xm2a xm2b xmt4 xm4a xm4b xmtd xmda xmdb xmtf xmfa xmfb
  let vds = @m.xh.xdut.xlim.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xlim.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "vds_xlim_$device = $&vds"
  echo "vdsat_xlim_$device = $&vdsat"
end

* offset loop
foreach device xmd xmt xmf xm1 xm2
  let vds = @m.xh.xdut.xos.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xos.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "vds_xos_$device = $&vds"
  echo "vdsat_xos_$device = $&vdsat"
end
foreach device xmp xmrp xmrn
  let vds = @m.xh.xdut.xos.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xos.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xos_$device = $&vds"
  echo "vdsat_xos_$device = $&vdsat"
end

* bias mirrors
foreach device xn_ref1 xn_ref2 xn_ref3 xn_ref4 xn_ref5 xn_lim1_1 xn_lim1_2 xn_lim1_3 xn_lim1_4 xn_lim1_5 xn_feed1 xn_feed2 xn_feed3 xn_feed4 xn_feed5 xn_dc
  let vds = @m.xh.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xh.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_xbias_$device = $&vds"
  echo "vdsat_xbias_$device = $&vdsat"
end
foreach device xp_ref1 xp_ref2 xp_ref3 xp_ref4 xp_ref5 xp_lim2_1 xp_lim2_2 xp_lim2_3 xp_lim2_4 xp_lim2_5 xp_os1 xp_os2 xp_os3 xp_os4 xp_os5
  let vds = @m.xh.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xbias_$device = $&vds"
  echo "vdsat_xbias_$device = $&vdsat"
end

* steady-light canceller, integrator and its bias
foreach device xpb xpf xpcb xpt xt xm1 xm2
  let vds = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xdc_$device = $&vds"
  echo "vdsat_xdc_$device = $&vdsat"
end
foreach device xnb xnt xnc1 xnc2 xn1a xn1b xn2a xn2b xn1o xn2o xn2c
  let vds = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_xdc_$device = $&vds"
  echo "vdsat_xdc_$device = $&vdsat"
end
foreach device xpm xpo xsh1 xsh2 xsh3
  let vds = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_xdc_$device = $&vds"
  echo "vdsat_xdc_$device = $&vdsat"
end

* steady-light canceller, sources and their sinks
foreach device xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xp10 xpc
  let vds = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xdc_$device = $&vds"
  echo "vdsat_xdc_$device = $&vdsat"
end
foreach device xz1 xz2 xz3 xz4 xz5 xz6 xz7 xz8 xz9 xz10 xzc
  let vds = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xh.xdut.xdc.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_xdc_$device = $&vds"
  echo "vdsat_xdc_$device = $&vdsat"
end

* regulation amplifiers
foreach device xt xa1 xa2 xnm xno
  let vds = @m.xh.xdut.xdc.xam.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xh.xdut.xdc.xam.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_xdc_xam_$device = $&vds"
  echo "vdsat_xdc_xam_$device = $&vdsat"
end
foreach device xl1 xl2 xl1o xl2oa xl2ob
  let vds = @m.xh.xdut.xdc.xam.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xdc.xam.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xdc_xam_$device = $&vds"
  echo "vdsat_xdc_xam_$device = $&vdsat"
end
foreach device xt xa1 xa2 xnm xno
  let vds = @m.xh.xdut.xdc.xac.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xh.xdut.xdc.xac.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_xdc_xac_$device = $&vds"
  echo "vdsat_xdc_xac_$device = $&vdsat"
end
foreach device xl1 xl2 xl1o xl2oa xl2ob
  let vds = @m.xh.xdut.xdc.xac.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xh.xdut.xdc.xac.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "vds_xdc_xac_$device = $&vds"
  echo "vdsat_xdc_xac_$device = $&vdsat"
end
.endc
.end
