* Rinwin reference spur
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tdc.sp
.include @ROOT@/circuits/divider.sp

* Supply domains, shared with the loop deck
.include @ROOT@/benches/supply_network.sp

* Reference through 100 ohm, held low in the idle run
Vref ref_source 0 PULSE(0 @REF_HIGH@ @REF_DELAY@ 30p 30p 1.97n 4n)
Rref ref_source ref_in 100

* Dither code through 100 ohm, as the control's LFSR sets it once a cycle
Vdither0 dither0_source 0 PWL(@DITHER0@)
Rdither0 dither0_source dither0 100
Vdither1 dither1_source 0 PWL(@DITHER1@)
Rdither1 dither1_source dither1 100

* Detector on its own domain, or on the DCO's in the shared variant
Xref ref_in ref_clk arm_n @DETECTOR_SUPPLY@ 0 ref_buffer
Xaperture ref_clk @TRIM@ dither0 dither1 @LINE@ win ctl_clk @DETECTOR_SUPPLY@ 0 aperture
Xtdc win dco_tdc ref_clk arm_n @LINE@ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 sign @DETECTOR_SUPPLY@ 0 tdc

* DCO held at its code, with its bits tied to its own domain's rails
Xdco @DCO_CODE@ dco_out dco_tdc dco_div vdd_dco 0 dco
Xout dco_out clk_out vdd_out 0 output_buffer

* Divider held off as in lock, so the DCO's divider tap keeps its load
Xdivider dco_div 0 0 0 div_out vdd_det 0 divider

* Clock spine load
Cspine_near clk_out 0 {100f*cfac}
Rspine clk_out clk_far {50*rfac}
Cspine_far clk_far 0 {100f*cfac}

* Control input pins
Cq0 q0 0 0.5f
Cq1 q1 0 0.5f
Cq2 q2 0 0.5f
Cq3 q3 0 0.5f
Cq4 q4 0 0.5f
Cq5 q5 0 0.5f
Cq6 q6 0 0.5f
Cq7 q7 0 0.5f
Cq8 q8 0 0.5f
Cq9 q9 0 0.5f
Cq10 q10 0 0.5f
Cq11 q11 0 0.5f
Cq12 q12 0 0.5f
Cq13 q13 0 0.5f
Cq14 q14 0 0.5f
Cq15 q15 0 0.5f
Cq16 q16 0 0.5f
Cq17 q17 0 0.5f
Cq18 q18 0 0.5f
Cq19 q19 0 0.5f
Cq20 q20 0 0.5f
Cq21 q21 0 0.5f
Cq22 q22 0 0.5f
Cq23 q23 0 0.5f
Cq24 q24 0 0.5f
Cq25 q25 0 0.5f
Cq26 q26 0 0.5f
Cq27 q27 0 0.5f
Cq28 q28 0 0.5f
Cq29 q29 0 0.5f
Cq30 q30 0 0.5f
Cq31 q31 0 0.5f
Cq32 q32 0 0.5f
Cq33 q33 0 0.5f
Cq34 q34 0 0.5f
Cq35 q35 0 0.5f
Cq36 q36 0 0.5f
Cq37 q37 0 0.5f
Cq38 q38 0 0.5f
Cq39 q39 0 0.5f
Cq40 q40 0 0.5f
Cq41 q41 0 0.5f
Cq42 q42 0 0.5f
Cq43 q43 0 0.5f
Cq44 q44 0 0.5f
Cq45 q45 0 0.5f
Cq46 q46 0 0.5f
Cq47 q47 0 0.5f
Cq48 q48 0 0.5f
Cq49 q49 0 0.5f
Cq50 q50 0 0.5f
Cq51 q51 0 0.5f
Csign sign 0 0.5f
Cctl ctl_clk 0 5f

* Observer for the thermometer code
Bcode tdc_code 0 V = (
+ v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+
+ v(q13)+v(q14)+v(q15)+v(q16)+v(q17)+v(q18)+v(q19)+v(q20)+v(q21)+v(q22)+v(q23)+v(q24)+v(q25)+
+ v(q26)+v(q27)+v(q28)+v(q29)+v(q30)+v(q31)+v(q32)+v(q33)+v(q34)+v(q35)+v(q36)+v(q37)+v(q38)+
+ v(q39)+v(q40)+v(q41)+v(q42)+v(q43)+v(q44)+v(q45)+v(q46)+v(q47)+v(q48)+v(q49)+v(q50)+v(q51))/@VDD@

* Give the inner nodes of the off code devices a DC path. 1 TOhm draws under a
* picoampere.
.options method=trap rshunt=1e12
.tran @STEP@ @STOP@ 0 @STEP@ uic
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata @DATA@ v(clk_out) v(dco_tdc) v(ref_clk) v(win) v(ctl_clk) v(dither0) v(dither1) v(tdc_code) v(sign) v(vdd_dco) v(vdd_det)

* Average each supply domain's power from its package branch
let dco_power = v(vdd_dco) * i(Ldco)
let detector_power = v(vdd_det) * i(Ldet)
let output_power = v(vdd_out) * i(Lout)
meas tran dco_power_w avg dco_power from=@AVERAGE_FROM@ to=@AVERAGE_TO@
meas tran detector_power_w avg detector_power from=@AVERAGE_FROM@ to=@AVERAGE_TO@
meas tran output_power_w avg output_power from=@AVERAGE_FROM@ to=@AVERAGE_TO@
let last = time[length(time) - 1]
if last >= @STOP@ * 0.999999
  echo "reached = 1"
end
rusage all
.endc
.end
