* Rinwin transistor loop
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tdc.sp
.include @ROOT@/circuits/divider.sp
.include @ROOT@/circuits/counter.sp

* Supply domains, shared with the spur deck
.include @ROOT@/benches/supply_network.sp

* Reference through 100 ohm
Vref ref_source 0 PULSE(0 {vdd} @REF_DELAY@ 30p 30p 1.97n 4n)
Rref ref_source ref_in 100

* Analog blocks
Xref ref_in ref_clk arm_n vdd_det 0 ref_buffer
Xaperture ref_clk trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 line0 line1 win ctl_clk vdd_det 0 aperture
Xtdc win dco_tdc ref_clk arm_n line0 line1 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 sign vdd_det 0 tdc
Xdco dco_en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 dco_out dco_tdc dco_div vdd_dco 0 dco
Xout dco_out clk_out vdd_out 0 output_buffer
Xdivider dco_div div_en div_ratio0 div_ratio1 div_out vdd_det 0 divider
Xcounter div_out count_en count_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count9 count10 count11 vdd_det 0 counter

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
Ccount0 count0 0 0.5f
Ccount1 count1 0 0.5f
Ccount2 count2 0 0.5f
Ccount3 count3 0 0.5f
Ccount4 count4 0 0.5f
Ccount5 count5 0 0.5f
Ccount6 count6 0 0.5f
Ccount7 count7 0 0.5f
Ccount8 count8 0 0.5f
Ccount9 count9 0 0.5f
Ccount10 count10 0 0.5f
Ccount11 count11 0 0.5f
Cctl ctl_clk 0 5f

* Bench clock for the warm start, 40 pulses before the first reference edge
Vboot boot_src 0 PULSE(0 {vdd} 20p 2p 2p 8p 20p 40)
Rboot boot_src boot_clk 100

* Control co-simulated through Verilator
Aadc [ boot_clk ctl_clk sign q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14
+ q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 count11 count10 count9 count8 count7 count6 count5
+ count4 count3 count2 count1 count0 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36
+ q35 q34 q33 q32 ]
+ [ d_boot_clk d_ctl_clk d_sign d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21
+ d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+ d_q3 d_q2 d_q1 d_q0 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_q51 d_q50 d_q49 d_q48 d_q47 d_q46 d_q45 d_q44 d_q43 d_q42
+ d_q41 d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 ]
+ adc
.model adc adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=1e-12 fall_delay=1e-12)
Actl [ d_boot_clk d_ctl_clk d_sign d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21
+ d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+ d_q3 d_q2 d_q1 d_q0 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_q51 d_q50 d_q49 d_q48 d_q47 d_q46 d_q45 d_q44 d_q43 d_q42
+ d_q41 d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 ]
+ [ o_refused o_locked o_q_seen5 o_q_seen4 o_q_seen3 o_q_seen2 o_q_seen1 o_q_seen0 o_line1 o_line0 o_dither1 o_dither0 o_count_clr o_count_en
+ o_div_ratio1 o_div_ratio0 o_div_en o_dco_en o_trim5 o_trim4 o_trim3 o_trim2 o_trim1 o_trim0
+ o_fine9 o_fine8 o_fine7 o_fine6 o_fine5 o_fine4 o_fine3 o_fine2 o_fine1 o_fine0 o_band6 o_band5
+ o_band4 o_band3 o_band2 o_band1 o_band0 ]
+ ctl
.model ctl d_cosim simulation="./loop_harness.so" delay=1e-12
Adac [ o_refused o_locked o_q_seen5 o_q_seen4 o_q_seen3 o_q_seen2 o_q_seen1 o_q_seen0 o_count_clr o_count_en
+ o_div_ratio1 o_div_ratio0 o_div_en o_dco_en o_trim5 o_trim4 o_trim3 o_trim2 o_trim1 o_trim0
+ o_fine9 o_fine8 o_fine7 o_fine6 o_fine5 o_fine4 o_fine3 o_fine2 o_fine1 o_fine0 o_band6 o_band5
+ o_band4 o_band3 o_band2 o_band1 o_band0 ]
+ [ refused locked q_seen5 q_seen4 q_seen3 q_seen2 q_seen1 q_seen0 count_clr count_en div_ratio1 div_ratio0
+ div_en dco_en trim5 trim4 trim3 trim2 trim1 trim0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 band6 band5 band4 band3 band2 band1 band0 ]
+ dac
* The shim announces only changes from zero, so a code bit that is still zero
* reads as unknown until it first changes; out_undef=0 gives it its true level.
.model dac dac_bridge(out_low=0 out_high=@VDD@ out_undef=0 t_rise=20p t_fall=20p)
Adither [ o_dither1 o_dither0 ] [ dither1 dither0 ] dac
Aline [ o_line1 o_line0 ] [ line1 line0 ] dac

* Observers for the fine code and the sampled q
Bfine fine_code 0 V = (
+ 1*v(fine0)+2*v(fine1)+4*v(fine2)+8*v(fine3)+16*v(fine4)+32*v(fine5)+64*v(fine6)+128*v(fine7)+256*v(fine8)+512*v(fine9))/@VDD@
Bq q_code 0 V = (1*v(q_seen0)+2*v(q_seen1)+4*v(q_seen2)+8*v(q_seen3)+16*v(q_seen4)+32*v(q_seen5))/@VDD@

* Give the inner nodes of the off code devices a DC path. 1 TOhm draws under a
* picoampere.
.options method=trap rshunt=1e12
.tran @STEP@ @STOP@ 0 @STEP@ uic
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata @DATA@ v(ref_clk) v(dco_tdc) v(locked) v(refused) v(fine_code) v(q_code) v(ctl_clk) v(dither0) v(dither1)
let last = time[length(time) - 1]
if last >= @STOP@ * 0.999999
  echo "reached = 1"
end
rusage all
.endc
.end
