* Counter full count and hold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/counter.sp
* Tighten the charge tolerance, which by default is far above the charge of a sub-fF node.
* Without it ngspice stalls on the gate-only inputs of the static flops once the step
* grows past about 10 ps.
.options method=trap chgtol=1e-16 trtol=1

* supply and controls
Vdd vdd 0 {vdd}
Vclr clr_source 0 pwl(0 0 100p 0 125p {vdd} 1000p {vdd} 1025p 0)
Rclr clr_source clr 100
Ven en_source 0 pwl(0 0 1500p 0 1525p {vdd} 2409713p {vdd} 2409738p 0
+ 12411713p 0 12411738p {vdd} 12412654p {vdd} 12412679p 0)
Ren en_source en 100

* count clock, 4095 pulses at 1.70 GHz, then one pulse that wraps the count
Vcount clk_count 0 pulse(0 {vdd} 2000p 25p 25p 269p 588p 4095)
Vwrap clk_source clk_count pulse(0 {vdd} 12412213p 25p 25p 269p 588p 1)
Rclk clk_source clk 100

* counter with the control's register inputs as load
Xcounter clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd 0 counter
Cload0 q0 0 1f
Cload1 q1 0 1f
Cload2 q2 0 1f
Cload3 q3 0 1f
Cload4 q4 0 1f
Cload5 q5 0 1f
Cload6 q6 0 1f
Cload7 q7 0 1f
Cload8 q8 0 1f
Cload9 q9 0 1f
Cload10 q10 0 1f
Cload11 q11 0 1f

* The trap error control sets the step while the clock runs (about 8 ps on
* average), and the large ceiling lets the two holds pass in few steps.
.tran 5p 22415154p 0 20n
.control
run
rusage everything

* read each checkpoint 40 ps before its next pulse, the pulse counts as in the script
meas tran c1_q0 find v(q0) at=2548p
meas tran c1_q1 find v(q1) at=2548p
meas tran c1_q2 find v(q2) at=2548p
meas tran c1_q3 find v(q3) at=2548p
meas tran c1_q4 find v(q4) at=2548p
meas tran c1_q5 find v(q5) at=2548p
meas tran c1_q6 find v(q6) at=2548p
meas tran c1_q7 find v(q7) at=2548p
meas tran c1_q8 find v(q8) at=2548p
meas tran c1_q9 find v(q9) at=2548p
meas tran c1_q10 find v(q10) at=2548p
meas tran c1_q11 find v(q11) at=2548p
meas tran c7_q0 find v(q0) at=6076p
meas tran c7_q1 find v(q1) at=6076p
meas tran c7_q2 find v(q2) at=6076p
meas tran c7_q3 find v(q3) at=6076p
meas tran c7_q4 find v(q4) at=6076p
meas tran c7_q5 find v(q5) at=6076p
meas tran c7_q6 find v(q6) at=6076p
meas tran c7_q7 find v(q7) at=6076p
meas tran c7_q8 find v(q8) at=6076p
meas tran c7_q9 find v(q9) at=6076p
meas tran c7_q10 find v(q10) at=6076p
meas tran c7_q11 find v(q11) at=6076p
meas tran c8_q0 find v(q0) at=6664p
meas tran c8_q1 find v(q1) at=6664p
meas tran c8_q2 find v(q2) at=6664p
meas tran c8_q3 find v(q3) at=6664p
meas tran c8_q4 find v(q4) at=6664p
meas tran c8_q5 find v(q5) at=6664p
meas tran c8_q6 find v(q6) at=6664p
meas tran c8_q7 find v(q7) at=6664p
meas tran c8_q8 find v(q8) at=6664p
meas tran c8_q9 find v(q9) at=6664p
meas tran c8_q10 find v(q10) at=6664p
meas tran c8_q11 find v(q11) at=6664p
meas tran c85_q0 find v(q0) at=51940p
meas tran c85_q1 find v(q1) at=51940p
meas tran c85_q2 find v(q2) at=51940p
meas tran c85_q3 find v(q3) at=51940p
meas tran c85_q4 find v(q4) at=51940p
meas tran c85_q5 find v(q5) at=51940p
meas tran c85_q6 find v(q6) at=51940p
meas tran c85_q7 find v(q7) at=51940p
meas tran c85_q8 find v(q8) at=51940p
meas tran c85_q9 find v(q9) at=51940p
meas tran c85_q10 find v(q10) at=51940p
meas tran c85_q11 find v(q11) at=51940p
meas tran c170_q0 find v(q0) at=101920p
meas tran c170_q1 find v(q1) at=101920p
meas tran c170_q2 find v(q2) at=101920p
meas tran c170_q3 find v(q3) at=101920p
meas tran c170_q4 find v(q4) at=101920p
meas tran c170_q5 find v(q5) at=101920p
meas tran c170_q6 find v(q6) at=101920p
meas tran c170_q7 find v(q7) at=101920p
meas tran c170_q8 find v(q8) at=101920p
meas tran c170_q9 find v(q9) at=101920p
meas tran c170_q10 find v(q10) at=101920p
meas tran c170_q11 find v(q11) at=101920p
meas tran c1365_q0 find v(q0) at=804580p
meas tran c1365_q1 find v(q1) at=804580p
meas tran c1365_q2 find v(q2) at=804580p
meas tran c1365_q3 find v(q3) at=804580p
meas tran c1365_q4 find v(q4) at=804580p
meas tran c1365_q5 find v(q5) at=804580p
meas tran c1365_q6 find v(q6) at=804580p
meas tran c1365_q7 find v(q7) at=804580p
meas tran c1365_q8 find v(q8) at=804580p
meas tran c1365_q9 find v(q9) at=804580p
meas tran c1365_q10 find v(q10) at=804580p
meas tran c1365_q11 find v(q11) at=804580p
meas tran c2047_q0 find v(q0) at=1205596p
meas tran c2047_q1 find v(q1) at=1205596p
meas tran c2047_q2 find v(q2) at=1205596p
meas tran c2047_q3 find v(q3) at=1205596p
meas tran c2047_q4 find v(q4) at=1205596p
meas tran c2047_q5 find v(q5) at=1205596p
meas tran c2047_q6 find v(q6) at=1205596p
meas tran c2047_q7 find v(q7) at=1205596p
meas tran c2047_q8 find v(q8) at=1205596p
meas tran c2047_q9 find v(q9) at=1205596p
meas tran c2047_q10 find v(q10) at=1205596p
meas tran c2047_q11 find v(q11) at=1205596p
meas tran c2049_q0 find v(q0) at=1206772p
meas tran c2049_q1 find v(q1) at=1206772p
meas tran c2049_q2 find v(q2) at=1206772p
meas tran c2049_q3 find v(q3) at=1206772p
meas tran c2049_q4 find v(q4) at=1206772p
meas tran c2049_q5 find v(q5) at=1206772p
meas tran c2049_q6 find v(q6) at=1206772p
meas tran c2049_q7 find v(q7) at=1206772p
meas tran c2049_q8 find v(q8) at=1206772p
meas tran c2049_q9 find v(q9) at=1206772p
meas tran c2049_q10 find v(q10) at=1206772p
meas tran c2049_q11 find v(q11) at=1206772p
meas tran c2730_q0 find v(q0) at=1607200p
meas tran c2730_q1 find v(q1) at=1607200p
meas tran c2730_q2 find v(q2) at=1607200p
meas tran c2730_q3 find v(q3) at=1607200p
meas tran c2730_q4 find v(q4) at=1607200p
meas tran c2730_q5 find v(q5) at=1607200p
meas tran c2730_q6 find v(q6) at=1607200p
meas tran c2730_q7 find v(q7) at=1607200p
meas tran c2730_q8 find v(q8) at=1607200p
meas tran c2730_q9 find v(q9) at=1607200p
meas tran c2730_q10 find v(q10) at=1607200p
meas tran c2730_q11 find v(q11) at=1607200p
meas tran c4094_q0 find v(q0) at=2409232p
meas tran c4094_q1 find v(q1) at=2409232p
meas tran c4094_q2 find v(q2) at=2409232p
meas tran c4094_q3 find v(q3) at=2409232p
meas tran c4094_q4 find v(q4) at=2409232p
meas tran c4094_q5 find v(q5) at=2409232p
meas tran c4094_q6 find v(q6) at=2409232p
meas tran c4094_q7 find v(q7) at=2409232p
meas tran c4094_q8 find v(q8) at=2409232p
meas tran c4094_q9 find v(q9) at=2409232p
meas tran c4094_q10 find v(q10) at=2409232p
meas tran c4094_q11 find v(q11) at=2409232p

* read the full count, the wrap and both holds
meas tran full_q0 find v(q0) at=2410713p
meas tran held_q0 find v(q0) at=12410713p
meas tran wrap_q0 find v(q0) at=12414654p
meas tran wrapheld_q0 find v(q0) at=22414654p
meas tran full_q1 find v(q1) at=2410713p
meas tran held_q1 find v(q1) at=12410713p
meas tran wrap_q1 find v(q1) at=12414654p
meas tran wrapheld_q1 find v(q1) at=22414654p
meas tran full_q2 find v(q2) at=2410713p
meas tran held_q2 find v(q2) at=12410713p
meas tran wrap_q2 find v(q2) at=12414654p
meas tran wrapheld_q2 find v(q2) at=22414654p
meas tran full_q3 find v(q3) at=2410713p
meas tran held_q3 find v(q3) at=12410713p
meas tran wrap_q3 find v(q3) at=12414654p
meas tran wrapheld_q3 find v(q3) at=22414654p
meas tran full_q4 find v(q4) at=2410713p
meas tran held_q4 find v(q4) at=12410713p
meas tran wrap_q4 find v(q4) at=12414654p
meas tran wrapheld_q4 find v(q4) at=22414654p
meas tran full_q5 find v(q5) at=2410713p
meas tran held_q5 find v(q5) at=12410713p
meas tran wrap_q5 find v(q5) at=12414654p
meas tran wrapheld_q5 find v(q5) at=22414654p
meas tran full_q6 find v(q6) at=2410713p
meas tran held_q6 find v(q6) at=12410713p
meas tran wrap_q6 find v(q6) at=12414654p
meas tran wrapheld_q6 find v(q6) at=22414654p
meas tran full_q7 find v(q7) at=2410713p
meas tran held_q7 find v(q7) at=12410713p
meas tran wrap_q7 find v(q7) at=12414654p
meas tran wrapheld_q7 find v(q7) at=22414654p
meas tran full_q8 find v(q8) at=2410713p
meas tran held_q8 find v(q8) at=12410713p
meas tran wrap_q8 find v(q8) at=12414654p
meas tran wrapheld_q8 find v(q8) at=22414654p
meas tran full_q9 find v(q9) at=2410713p
meas tran held_q9 find v(q9) at=12410713p
meas tran wrap_q9 find v(q9) at=12414654p
meas tran wrapheld_q9 find v(q9) at=22414654p
meas tran full_q10 find v(q10) at=2410713p
meas tran held_q10 find v(q10) at=12410713p
meas tran wrap_q10 find v(q10) at=12414654p
meas tran wrapheld_q10 find v(q10) at=22414654p
meas tran full_q11 find v(q11) at=2410713p
meas tran held_q11 find v(q11) at=12410713p
meas tran wrap_q11 find v(q11) at=12414654p
meas tran wrapheld_q11 find v(q11) at=22414654p

* holding supply current in both states
meas tran supply_full avg i(Vdd) from=3410713p to=12410713p
meas tran supply_wrap avg i(Vdd) from=13414654p to=22414654p

* mark a run that reached its stop time
let reached_time = time[length(time) - 1]
if reached_time >= 22415154e-12 * 0.999999
  echo "reached = 1"
end
.endc
.end
