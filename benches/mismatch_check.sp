* Mismatch sample check
.include @HEADER@
.include @NETLIST@
.include @TDC@

* supply and a reference at rest
vsup vdd 0 {vdd}
vref ref_src 0 0
rref ref_src ref_in 100
cref ref_in 0 10f

* detector blocks as every deck of the sample instantiates them
xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
xap ref_clk 0 0 0 0 0 0 0 0 @LINE@ win ctl_clk vdd 0 aperture
cctl ctl_clk 0 5f
vdco dco_src 0 0
rdco dco_src dco_tdc 100
xtdc win dco_tdc ref_clk arm_n @LINE@ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 sign vdd 0 tdc

* two probe devices, alike but for their offset, at full gate and drain drive
vprobe probe 0 {vdd}
Nprobe0 probe probe 0 0 nmos_lvt l=20n nfin=2
Nprobe1 probe probe 0 0 nmos_lvt l=20n nfin=2 delvtrand=@PROBE_V@

* read every device's offset back from the simulator
.options method=trap
.control
tran 1p 10p uic
print @nprobe0[ids] @nprobe1[ids]
.include @PRINTS@
echo "reached = 1"
.endc
.end
