* TDC at the DCO rate
.include @HEADER@
.include @NETLIST@
.include @TDC@

* supply and reference through 100 ohm
vsup vdd 0 pwl(0 0 100p {vdd})
vref ref_src 0 pulse(0 {vdd} @REF_AT@ 30p 30p @REF_HIGH@ @REF_PERIOD@)
rref ref_src ref_in 100
cref ref_in 0 10f

* reference path at trim 0, dither 0
xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
xap ref_clk 0 0 0 0 0 0 0 0 @LINE@ win ctl_clk vdd 0 aperture
cctl ctl_clk 0 5f

* ring node
* The source stands for ring node n1, whose edges take about a third of the period.
* The 10 fF on the 100 ohm source keeps the trapezoid's corners from stalling the step.
vring ring_src 0 pwl(@RING_PWL@)
rring ring_src ring 100
cring ring 0 10f

* DCO taps as in the ring, with the output tap and its buffer input as load
Nta n_tap ring 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npta n_tap ring vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nto dco_out n_tap 0 0 nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Npto dco_out n_tap vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Ntt dco_tdc n_tap 0 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nptt dco_tdc n_tap vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbo out_b dco_out 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npbo out_b dco_out vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
cw_tap n_tap 0 {cwire}
cw_out dco_out 0 {cwire}
cw_tdc dco_tdc 0 {cwire}
cw_outb out_b 0 {cwire}

* detector and its output loads
xtdc win dco_tdc ref_clk arm_n @LINE@ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 sign vdd 0 tdc
csign sign 0 0.5f
cq0 q0 0 0.5f
cq1 q1 0 0.5f
cq2 q2 0 0.5f
cq3 q3 0 0.5f
cq4 q4 0 0.5f
cq5 q5 0 0.5f
cq6 q6 0 0.5f
cq7 q7 0 0.5f
cq8 q8 0 0.5f
cq9 q9 0 0.5f
cq10 q10 0 0.5f
cq11 q11 0 0.5f
cq12 q12 0 0.5f
cq13 q13 0 0.5f
cq14 q14 0 0.5f
cq15 q15 0 0.5f
cq16 q16 0 0.5f
cq17 q17 0 0.5f
cq18 q18 0 0.5f
cq19 q19 0 0.5f
cq20 q20 0 0.5f
cq21 q21 0 0.5f
cq22 q22 0 0.5f
cq23 q23 0 0.5f
cq24 q24 0 0.5f
cq25 q25 0 0.5f
cq26 q26 0 0.5f
cq27 q27 0 0.5f
cq28 q28 0 0.5f
cq29 q29 0 0.5f
cq30 q30 0 0.5f
cq31 q31 0 0.5f
cq32 q32 0 0.5f
cq33 q33 0 0.5f
cq34 q34 0 0.5f
cq35 q35 0 0.5f
cq36 q36 0 0.5f
cq37 q37 0 0.5f
cq38 q38 0 0.5f
cq39 q39 0 0.5f
cq40 q40 0 0.5f
cq41 q41 0 0.5f
cq42 q42 0 0.5f
cq43 q43 0 0.5f
cq44 q44 0 0.5f
cq45 q45 0 0.5f
cq46 q46 0 0.5f
cq47 q47 0 0.5f
cq48 q48 0 0.5f
cq49 q49 0 0.5f
cq50 q50 0 0.5f
cq51 q51 0 0.5f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran @TMAX@ @END@ uic
let ref_clk_v = v(ref_clk)
let win_v = v(win)
let ctl_v = v(ctl_clk)
let dco_v = v(dco_tdc)
let stop_v = v(xtdc.stop)
let sign_v = v(sign)
wrdata @OUT@ ref_clk_v win_v ctl_v dco_v stop_v sign_v
echo "reached = 1"
.endc
.end
