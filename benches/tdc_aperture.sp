* Aperture dither and supply
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tdc_window_load.sp

* detector supply, and the control's level on the trim and dither inputs
* Each is offset from the corner's on its own for the supply sensitivities.
vsup vdd 0 pwl(0 0 100p {vdd + @SUPPLY_OFFSET@})
.param control_level = {vdd + @CONTROL_OFFSET@}

* reference through 100 ohm
vref ref_src 0 pulse(0 {vdd} 1485p 30p 30p 1970p 4000p)
rref ref_src ref_in 100
cref ref_in 0 10f

* dither code k = 0, 1, 2, 3 in the four cycles, or 0 throughout
* Each bit changes 300 ps before a reference edge on a 100 ps ramp through 100 ohm.
.param dither_level = {control_level * @DITHER_STEP@}
vdither0 dither_src0 0 pwl(0 0 5200p 0 5300p {dither_level} 9200p {dither_level} 9300p 0 13200p 0 13300p {dither_level})
rdither0 dither_src0 dither0 100
cdither0 dither0 0 10f
vdither1 dither_src1 0 pwl(0 0 9200p 0 9300p {dither_level})
rdither1 dither_src1 dither1 100
cdither1 dither1 0 10f

* trim code 0, 32 and 63 in the first three cycles, or 0 throughout
* The code changes 300 ps after ctl_clk rises, as the control's does.
.param trim_level = {control_level * @TRIM_STEP@}
vtrim_high trim_src_high 0 pwl(0 0 3800p 0 3900p {trim_level})
vtrim_low trim_src_low 0 pwl(0 0 7800p 0 7900p {trim_level})
rtrim0 trim_src_low trim0 100
rtrim1 trim_src_low trim1 100
rtrim2 trim_src_low trim2 100
rtrim3 trim_src_low trim3 100
rtrim4 trim_src_low trim4 100
rtrim5 trim_src_high trim5 100
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

* reference path into the TDC's window load
xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
xap ref_clk trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 @LINE@ win ctl_clk vdd 0 aperture
cctl ctl_clk 0 5f
xload win vdd 0 tdc_window_load

* ring node at 6.0 GHz and the DCO's taps, which time the sign sweep
vring ring_src 0 pulse(0 {vdd} 200p 55.556p 27.778p 27.778p 166.667p)
rring ring_src ring 100
cring ring 0 10f
Nta n_tap ring 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npta n_tap ring vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nto dco_out n_tap 0 0 nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Npto dco_out n_tap vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Ntt dco_tdc n_tap 0 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nptt dco_tdc n_tap vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbo out_b dco_out 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npbo out_b dco_out vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfl tail_load dco_tdc 0 0 nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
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
