* Counter gate timing
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/counter.sp
.options method=trap chgtol=1e-16 trtol=1

* Supply and clear
* The supply ramps from zero and the run starts with uic, because at ff and -40 C
* the counters' operating point does not converge.
Vdd vdd 0 pwl(0 0 200p {vdd})

* Clear until 155 ps before the enables
*   The control holds count_clr for a whole ctl_clk cycle. A 55 ps pulse left bit 0 set with
*   doubled wire loads at tt, because the one-fin clear inverter is slow by design.
Vclr clr_source 0 pwl(0 0 220p 0 245p {vdd} 470p {vdd} 495p 0)
Rclr clr_source clr 100

* Seventeen counters, each with its own enable rising through 100 ohm at 650 ps
* and one clock pulse whose falling edge comes 80 ps before to 80 ps after it
*   With doubled wire loads at ss none of nine counters from -40 to 40 ps counted.
Ven0 en0_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren0 en0_source en0 100
Vclk0 clk0_source 0 pwl(0 0 407.5p 0 432.5p {vdd} 557.5p {vdd} 582.5p 0)
Rclk0 clk0_source clk0 100
Xcounter0 clk0 en0 clr c0_q0 c0_q1 c0_q2 c0_q3 c0_q4 c0_q5 c0_q6 c0_q7 c0_q8 c0_q9 c0_q10 c0_q11 vdd 0 counter
Cload0 c0_q0 0 1f
Ven1 en1_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren1 en1_source en1 100
Vclk1 clk1_source 0 pwl(0 0 417.5p 0 442.5p {vdd} 567.5p {vdd} 592.5p 0)
Rclk1 clk1_source clk1 100
Xcounter1 clk1 en1 clr c1_q0 c1_q1 c1_q2 c1_q3 c1_q4 c1_q5 c1_q6 c1_q7 c1_q8 c1_q9 c1_q10 c1_q11 vdd 0 counter
Cload1 c1_q0 0 1f
Ven2 en2_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren2 en2_source en2 100
Vclk2 clk2_source 0 pwl(0 0 427.5p 0 452.5p {vdd} 577.5p {vdd} 602.5p 0)
Rclk2 clk2_source clk2 100
Xcounter2 clk2 en2 clr c2_q0 c2_q1 c2_q2 c2_q3 c2_q4 c2_q5 c2_q6 c2_q7 c2_q8 c2_q9 c2_q10 c2_q11 vdd 0 counter
Cload2 c2_q0 0 1f
Ven3 en3_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren3 en3_source en3 100
Vclk3 clk3_source 0 pwl(0 0 437.5p 0 462.5p {vdd} 587.5p {vdd} 612.5p 0)
Rclk3 clk3_source clk3 100
Xcounter3 clk3 en3 clr c3_q0 c3_q1 c3_q2 c3_q3 c3_q4 c3_q5 c3_q6 c3_q7 c3_q8 c3_q9 c3_q10 c3_q11 vdd 0 counter
Cload3 c3_q0 0 1f
Ven4 en4_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren4 en4_source en4 100
Vclk4 clk4_source 0 pwl(0 0 447.5p 0 472.5p {vdd} 597.5p {vdd} 622.5p 0)
Rclk4 clk4_source clk4 100
Xcounter4 clk4 en4 clr c4_q0 c4_q1 c4_q2 c4_q3 c4_q4 c4_q5 c4_q6 c4_q7 c4_q8 c4_q9 c4_q10 c4_q11 vdd 0 counter
Cload4 c4_q0 0 1f
Ven5 en5_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren5 en5_source en5 100
Vclk5 clk5_source 0 pwl(0 0 457.5p 0 482.5p {vdd} 607.5p {vdd} 632.5p 0)
Rclk5 clk5_source clk5 100
Xcounter5 clk5 en5 clr c5_q0 c5_q1 c5_q2 c5_q3 c5_q4 c5_q5 c5_q6 c5_q7 c5_q8 c5_q9 c5_q10 c5_q11 vdd 0 counter
Cload5 c5_q0 0 1f
Ven6 en6_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren6 en6_source en6 100
Vclk6 clk6_source 0 pwl(0 0 467.5p 0 492.5p {vdd} 617.5p {vdd} 642.5p 0)
Rclk6 clk6_source clk6 100
Xcounter6 clk6 en6 clr c6_q0 c6_q1 c6_q2 c6_q3 c6_q4 c6_q5 c6_q6 c6_q7 c6_q8 c6_q9 c6_q10 c6_q11 vdd 0 counter
Cload6 c6_q0 0 1f
Ven7 en7_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren7 en7_source en7 100
Vclk7 clk7_source 0 pwl(0 0 477.5p 0 502.5p {vdd} 627.5p {vdd} 652.5p 0)
Rclk7 clk7_source clk7 100
Xcounter7 clk7 en7 clr c7_q0 c7_q1 c7_q2 c7_q3 c7_q4 c7_q5 c7_q6 c7_q7 c7_q8 c7_q9 c7_q10 c7_q11 vdd 0 counter
Cload7 c7_q0 0 1f
Ven8 en8_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren8 en8_source en8 100
Vclk8 clk8_source 0 pwl(0 0 487.5p 0 512.5p {vdd} 637.5p {vdd} 662.5p 0)
Rclk8 clk8_source clk8 100
Xcounter8 clk8 en8 clr c8_q0 c8_q1 c8_q2 c8_q3 c8_q4 c8_q5 c8_q6 c8_q7 c8_q8 c8_q9 c8_q10 c8_q11 vdd 0 counter
Cload8 c8_q0 0 1f
Ven9 en9_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren9 en9_source en9 100
Vclk9 clk9_source 0 pwl(0 0 497.5p 0 522.5p {vdd} 647.5p {vdd} 672.5p 0)
Rclk9 clk9_source clk9 100
Xcounter9 clk9 en9 clr c9_q0 c9_q1 c9_q2 c9_q3 c9_q4 c9_q5 c9_q6 c9_q7 c9_q8 c9_q9 c9_q10 c9_q11 vdd 0 counter
Cload9 c9_q0 0 1f
Ven10 en10_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren10 en10_source en10 100
Vclk10 clk10_source 0 pwl(0 0 507.5p 0 532.5p {vdd} 657.5p {vdd} 682.5p 0)
Rclk10 clk10_source clk10 100
Xcounter10 clk10 en10 clr c10_q0 c10_q1 c10_q2 c10_q3 c10_q4 c10_q5 c10_q6 c10_q7 c10_q8 c10_q9 c10_q10 c10_q11 vdd 0 counter
Cload10 c10_q0 0 1f
Ven11 en11_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren11 en11_source en11 100
Vclk11 clk11_source 0 pwl(0 0 517.5p 0 542.5p {vdd} 667.5p {vdd} 692.5p 0)
Rclk11 clk11_source clk11 100
Xcounter11 clk11 en11 clr c11_q0 c11_q1 c11_q2 c11_q3 c11_q4 c11_q5 c11_q6 c11_q7 c11_q8 c11_q9 c11_q10 c11_q11 vdd 0 counter
Cload11 c11_q0 0 1f
Ven12 en12_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren12 en12_source en12 100
Vclk12 clk12_source 0 pwl(0 0 527.5p 0 552.5p {vdd} 677.5p {vdd} 702.5p 0)
Rclk12 clk12_source clk12 100
Xcounter12 clk12 en12 clr c12_q0 c12_q1 c12_q2 c12_q3 c12_q4 c12_q5 c12_q6 c12_q7 c12_q8 c12_q9 c12_q10 c12_q11 vdd 0 counter
Cload12 c12_q0 0 1f
Ven13 en13_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren13 en13_source en13 100
Vclk13 clk13_source 0 pwl(0 0 537.5p 0 562.5p {vdd} 687.5p {vdd} 712.5p 0)
Rclk13 clk13_source clk13 100
Xcounter13 clk13 en13 clr c13_q0 c13_q1 c13_q2 c13_q3 c13_q4 c13_q5 c13_q6 c13_q7 c13_q8 c13_q9 c13_q10 c13_q11 vdd 0 counter
Cload13 c13_q0 0 1f
Ven14 en14_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren14 en14_source en14 100
Vclk14 clk14_source 0 pwl(0 0 547.5p 0 572.5p {vdd} 697.5p {vdd} 722.5p 0)
Rclk14 clk14_source clk14 100
Xcounter14 clk14 en14 clr c14_q0 c14_q1 c14_q2 c14_q3 c14_q4 c14_q5 c14_q6 c14_q7 c14_q8 c14_q9 c14_q10 c14_q11 vdd 0 counter
Cload14 c14_q0 0 1f
Ven15 en15_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren15 en15_source en15 100
Vclk15 clk15_source 0 pwl(0 0 557.5p 0 582.5p {vdd} 707.5p {vdd} 732.5p 0)
Rclk15 clk15_source clk15 100
Xcounter15 clk15 en15 clr c15_q0 c15_q1 c15_q2 c15_q3 c15_q4 c15_q5 c15_q6 c15_q7 c15_q8 c15_q9 c15_q10 c15_q11 vdd 0 counter
Cload15 c15_q0 0 1f
Ven16 en16_source 0 pwl(0 0 637.5p 0 662.5p {vdd})
Ren16 en16_source en16 100
Vclk16 clk16_source 0 pwl(0 0 567.5p 0 592.5p {vdd} 717.5p {vdd} 742.5p 0)
Rclk16 clk16_source clk16 100
Xcounter16 clk16 en16 clr c16_q0 c16_q1 c16_q2 c16_q3 c16_q4 c16_q5 c16_q6 c16_q7 c16_q8 c16_q9 c16_q10 c16_q11 vdd 0 counter
Cload16 c16_q0 0 1f

.tran 1p 1.2n uic
.control
run
meas tran bit0 find v(c0_q0) at=1150p
meas tran bit1 find v(c1_q0) at=1150p
meas tran bit2 find v(c2_q0) at=1150p
meas tran bit3 find v(c3_q0) at=1150p
meas tran bit4 find v(c4_q0) at=1150p
meas tran bit5 find v(c5_q0) at=1150p
meas tran bit6 find v(c6_q0) at=1150p
meas tran bit7 find v(c7_q0) at=1150p
meas tran bit8 find v(c8_q0) at=1150p
meas tran bit9 find v(c9_q0) at=1150p
meas tran bit10 find v(c10_q0) at=1150p
meas tran bit11 find v(c11_q0) at=1150p
meas tran bit12 find v(c12_q0) at=1150p
meas tran bit13 find v(c13_q0) at=1150p
meas tran bit14 find v(c14_q0) at=1150p
meas tran bit15 find v(c15_q0) at=1150p
meas tran bit16 find v(c16_q0) at=1150p
let last = time[length(time) - 1]
if last >= 1.2e-9 * 0.999999
  echo "reached = 1"
end
.endc
.end
