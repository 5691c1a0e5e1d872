* Aperture dither and supply
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tdc_window_load.sp

* detector supply, offset from the corner's for the supply sensitivity
vsup vdd 0 pwl(0 0 100p {vdd + @SUPPLY_OFFSET@})

* reference through 100 ohm
vref ref_src 0 pulse(0 {vdd} 1485p 30p 30p 1970p 4000p)
rref ref_src ref_in 100
cref ref_in 0 10f

* dither code k = 0, 1, 2, 3 in the four cycles
* Each bit changes 300 ps before a reference edge on a 100 ps ramp through 100 ohm.
vdither0 dither_src0 0 pwl(0 0 5200p 0 5300p {vdd} 9200p {vdd} 9300p 0 13200p 0 13300p {vdd})
rdither0 dither_src0 dither0 100
cdither0 dither0 0 10f
vdither1 dither_src1 0 pwl(0 0 9200p 0 9300p {vdd})
rdither1 dither_src1 dither1 100
cdither1 dither1 0 10f

* reference path at trim 0 into the TDC's window load
xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
xap ref_clk 0 0 0 0 0 0 dither0 dither1 win ctl_clk vdd 0 aperture
cctl ctl_clk 0 5f
xload win vdd 0 tdc_window_load

* ring node at 6.0 GHz and the DCO's taps, which time the sign sweep
vring ring_src 0 pulse(0 {vdd} 200p 55.556p 27.778p 27.778p 166.667p)
rring ring_src ring 100
cring ring 0 10f
Nta n_tap ring 0 0 nmos_lvt l=20n nfin=4
Npta n_tap ring vdd vdd pmos_lvt l=20n nfin=4
Nto dco_out n_tap 0 0 nmos_lvt l=20n nfin=6
Npto dco_out n_tap vdd vdd pmos_lvt l=20n nfin=6
Ntt dco_tdc n_tap 0 0 nmos_lvt l=20n nfin=8
Nptt dco_tdc n_tap vdd vdd pmos_lvt l=20n nfin=8
Nbo out_b dco_out 0 0 nmos_lvt l=20n nfin=2
Npbo out_b dco_out vdd vdd pmos_lvt l=20n nfin=2
Nfl tail_load dco_tdc 0 0 nmos_lvt l=20n nfin=3
cw_tap n_tap 0 {cwire}
cw_out dco_out 0 {cwire}
cw_tdc dco_tdc 0 {cwire}
cw_outb out_b 0 {cwire}
cw_tail tail_load 0 {cwire}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran @TMAX@ @END@ uic
let ref_in_v = v(ref_in)
let ref_clk_v = v(ref_clk)
let win_v = v(win)
let ring_v = v(ring)
let dco_v = v(dco_tdc)
wrdata @OUT@ ref_in_v ref_clk_v win_v ring_v dco_v
echo "reached = 1"
.endc
.end
