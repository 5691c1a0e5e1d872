* DCO on band 0 at three-quarter fine scale, with the junction geometry at its stated
* value, at half and at twice it
.include @HEADER@
.include @NETLIST@
.options method=trap

* Supplies
Vdco vdd_dco 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* Enable, band 0 and fine 768 (bits 8 and 9) through 100 ohm
Ven en_src 0 pwl(0 0 100p 0 130p {vdd})
Ren en_src en 100
Vband band_src 0 0
Rband0 band_src band0 100
Rband1 band_src band1 100
Rband2 band_src band2 100
Rband3 band_src band3 100
Rband4 band_src band4 100
Rband5 band_src band5 100
Rband6 band_src band6 100
Vfine_low fine_low_src 0 0
Rfine0 fine_low_src fine0 100
Rfine1 fine_low_src fine1 100
Rfine2 fine_low_src fine2 100
Rfine3 fine_low_src fine3 100
Rfine4 fine_low_src fine4 100
Rfine5 fine_low_src fine5 100
Rfine6 fine_low_src fine6 100
Rfine7 fine_low_src fine7 100
Vfine_high fine_high_src 0 {vdd}
Rfine8 fine_high_src fine8 100
Rfine9 fine_high_src fine9 100

Xdco en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 dco_out dco_tdc dco_div vdd_dco 0 dco

* Output buffer into the 1 mm spine, TDC and divider loads as capacitors, as in the band sweep
Xbuf dco_out clk_near vdd_buf 0 output_buffer
Cnear clk_near 0 {100f*cfac}
Rspine clk_near clk_far {50*rfac}
Cfar clk_far 0 {100f*cfac}
Croute dco_tdc 0 {3f*cfac}
Cdiv dco_div 0 {1f*cfac}

.control
set numdgt=15
* Frequency over the 14 periods from the 6th rising edge, once the ring has started
foreach scale 1 0.5 2
  alterparam junction_scale = $scale
  reset
  tran @STEP@ @STOP@ 0 @STEP@ uic
  meas tran t_first when v(dco_tdc)=@HALF@ rise=6
  meas tran t_last when v(dco_tdc)=@HALF@ rise=20
  let freq = 14 / (t_last - t_first)
  echo "junction_scale $scale freq_hz $&freq"
  destroy all
end
alterparam junction_scale = 1
echo "reached = 1"
.endc
.end
