* TDC line step at each load select
.include @HEADER@
.include @NETLIST@
.include @TDC@

* supply and select
* The select steps through 0 to 3, one window each, after the closing edge has left the line.
vsup vdd 0 pwl(0 0 100p {vdd})
vload0 load0 0 pwl(0 0 2900p 0 2950p {vdd} 5500p {vdd} 5550p 0 8100p 0 8150p {vdd})
vload1 load1 0 pwl(0 0 5500p 0 5550p {vdd})

* window, four openings 2.6 ns apart
* A DCO edge ahead of the first opening leaves stop low, so the latch tails float as between
* DCO edges.
vwin win_src 0 pulse(0 {vdd} 600p 30p 30p 1000p 2600p)
rwin win_src win 100
cwin win 0 10f
vdco dco_tdc 0 pwl(0 0 300p 0 330p {vdd})
vref ref_clk 0 0
varm arm_n 0 0

* line
xtdc win dco_tdc ref_clk arm_n load0 load1 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42
+ q43 q44 q45 q46 q47 q48 q49 q50 q51 sign vdd 0 tdc

.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran @TMAX@ 9500p uic
let n4_v = v(xtdc.n4)
let n28_v = v(xtdc.n28)
let win_v = v(win)
wrdata @OUT@ win_v n4_v n28_v
echo "reached = 1"
.endc
.end
