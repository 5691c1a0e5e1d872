* Detector chain with node holds

* Supply ramp, then one rising reference edge through 100 ohm
* The sources carry DC values because a PWL source without one sits at its
* time-zero value in every operating point, which put the supply at 0 V.
Vsup vdd 0 dc {vdd} pwl(0 0 100p {vdd})
Vref ref_src 0 dc {ref_level} pwl(0 0 @REF_AT@ 0 @REF_TOP@ {vdd})
Rref ref_src ref_in 100
Cref ref_in 0 10f

* Trim bits
Vtrim0 trim0 0 {trim_bit0*vdd}
Vtrim1 trim1 0 {trim_bit1*vdd}
Vtrim2 trim2 0 {trim_bit2*vdd}
Vtrim3 trim3 0 {trim_bit3*vdd}
Vtrim4 trim4 0 {trim_bit4*vdd}
Vtrim5 trim5 0 {trim_bit5*vdd}

* Reference buffer, aperture and TDC
Xbuf ref_in ref_clk vdd 0 ref_buffer
Xap ref_clk trim0 trim1 trim2 trim3 trim4 trim5 win ctl_clk vdd 0 aperture
Cctl ctl_clk 0 5f
Xtdc win dco_tdc ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 sign vdd 0 tdc
Csign sign 0 0.5f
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

* DCO tap held low, so the line waits with the latch tails off
Vdco dco_src 0 {vdd}
Rdco dco_src dco_in 100
Cdco_in dco_in 0 10f
Ntap1 dco_tdc dco_in 0 0 nmos_lvt l=20n nfin=3
Ntap2 dco_tdc dco_in vdd vdd pmos_lvt l=20n nfin=3
Cdco dco_tdc 0 {cwire}

* Noise analysis input, outside the circuit
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* Chain node probes and holds
* Each hold hangs on 1 TOhm in the transient and on 1 mOhm in the noise runs.
Eprobe_xbuf_mid probe_xbuf_mid 0 xbuf.mid 0 1
Rhold_xbuf_mid xbuf.mid hold_xbuf_mid {hold_resistance}
Vhold_xbuf_mid hold_xbuf_mid 0 dc {hold_xbuf_mid} ac 0
Hsense_xbuf_mid sense_xbuf_mid 0 Vhold_xbuf_mid 1
Eprobe_ref_clk probe_ref_clk 0 ref_clk 0 1
Rhold_ref_clk ref_clk hold_ref_clk {hold_resistance}
Vhold_ref_clk hold_ref_clk 0 dc {hold_ref_clk} ac 0
Hsense_ref_clk sense_ref_clk 0 Vhold_ref_clk 1
Eprobe_xap_a1 probe_xap_a1 0 xap.a1 0 1
Rhold_xap_a1 xap.a1 hold_xap_a1 {hold_resistance}
Vhold_xap_a1 hold_xap_a1 0 dc {hold_xap_a1} ac 0
Hsense_xap_a1 sense_xap_a1 0 Vhold_xap_a1 1
Eprobe_xap_a2 probe_xap_a2 0 xap.a2 0 1
Rhold_xap_a2 xap.a2 hold_xap_a2 {hold_resistance}
Vhold_xap_a2 hold_xap_a2 0 dc {hold_xap_a2} ac 0
Hsense_xap_a2 sense_xap_a2 0 Vhold_xap_a2 1
Eprobe_xap_a3 probe_xap_a3 0 xap.a3 0 1
Rhold_xap_a3 xap.a3 hold_xap_a3 {hold_resistance}
Vhold_xap_a3 hold_xap_a3 0 dc {hold_xap_a3} ac 0
Hsense_xap_a3 sense_xap_a3 0 Vhold_xap_a3 1
Eprobe_xap_a4 probe_xap_a4 0 xap.a4 0 1
Rhold_xap_a4 xap.a4 hold_xap_a4 {hold_resistance}
Vhold_xap_a4 hold_xap_a4 0 dc {hold_xap_a4} ac 0
Hsense_xap_a4 sense_xap_a4 0 Vhold_xap_a4 1
Eprobe_xap_a5 probe_xap_a5 0 xap.a5 0 1
Rhold_xap_a5 xap.a5 hold_xap_a5 {hold_resistance}
Vhold_xap_a5 hold_xap_a5 0 dc {hold_xap_a5} ac 0
Hsense_xap_a5 sense_xap_a5 0 Vhold_xap_a5 1
Eprobe_xap_a6 probe_xap_a6 0 xap.a6 0 1
Rhold_xap_a6 xap.a6 hold_xap_a6 {hold_resistance}
Vhold_xap_a6 hold_xap_a6 0 dc {hold_xap_a6} ac 0
Hsense_xap_a6 sense_xap_a6 0 Vhold_xap_a6 1
Eprobe_xap_a7 probe_xap_a7 0 xap.a7 0 1
Rhold_xap_a7 xap.a7 hold_xap_a7 {hold_resistance}
Vhold_xap_a7 hold_xap_a7 0 dc {hold_xap_a7} ac 0
Hsense_xap_a7 sense_xap_a7 0 Vhold_xap_a7 1
Eprobe_xap_a8 probe_xap_a8 0 xap.a8 0 1
Rhold_xap_a8 xap.a8 hold_xap_a8 {hold_resistance}
Vhold_xap_a8 hold_xap_a8 0 dc {hold_xap_a8} ac 0
Hsense_xap_a8 sense_xap_a8 0 Vhold_xap_a8 1
Eprobe_xap_a9 probe_xap_a9 0 xap.a9 0 1
Rhold_xap_a9 xap.a9 hold_xap_a9 {hold_resistance}
Vhold_xap_a9 hold_xap_a9 0 dc {hold_xap_a9} ac 0
Hsense_xap_a9 sense_xap_a9 0 Vhold_xap_a9 1
Eprobe_xap_a10 probe_xap_a10 0 xap.a10 0 1
Rhold_xap_a10 xap.a10 hold_xap_a10 {hold_resistance}
Vhold_xap_a10 hold_xap_a10 0 dc {hold_xap_a10} ac 0
Hsense_xap_a10 sense_xap_a10 0 Vhold_xap_a10 1
Eprobe_xap_a11 probe_xap_a11 0 xap.a11 0 1
Rhold_xap_a11 xap.a11 hold_xap_a11 {hold_resistance}
Vhold_xap_a11 hold_xap_a11 0 dc {hold_xap_a11} ac 0
Hsense_xap_a11 sense_xap_a11 0 Vhold_xap_a11 1
Eprobe_xap_a12 probe_xap_a12 0 xap.a12 0 1
Rhold_xap_a12 xap.a12 hold_xap_a12 {hold_resistance}
Vhold_xap_a12 hold_xap_a12 0 dc {hold_xap_a12} ac 0
Hsense_xap_a12 sense_xap_a12 0 Vhold_xap_a12 1
Eprobe_xap_a13 probe_xap_a13 0 xap.a13 0 1
Rhold_xap_a13 xap.a13 hold_xap_a13 {hold_resistance}
Vhold_xap_a13 hold_xap_a13 0 dc {hold_xap_a13} ac 0
Hsense_xap_a13 sense_xap_a13 0 Vhold_xap_a13 1
Eprobe_xap_a14 probe_xap_a14 0 xap.a14 0 1
Rhold_xap_a14 xap.a14 hold_xap_a14 {hold_resistance}
Vhold_xap_a14 hold_xap_a14 0 dc {hold_xap_a14} ac 0
Hsense_xap_a14 sense_xap_a14 0 Vhold_xap_a14 1
Eprobe_xap_a15 probe_xap_a15 0 xap.a15 0 1
Rhold_xap_a15 xap.a15 hold_xap_a15 {hold_resistance}
Vhold_xap_a15 hold_xap_a15 0 dc {hold_xap_a15} ac 0
Hsense_xap_a15 sense_xap_a15 0 Vhold_xap_a15 1
Eprobe_xap_a16 probe_xap_a16 0 xap.a16 0 1
Rhold_xap_a16 xap.a16 hold_xap_a16 {hold_resistance}
Vhold_xap_a16 hold_xap_a16 0 dc {hold_xap_a16} ac 0
Hsense_xap_a16 sense_xap_a16 0 Vhold_xap_a16 1
Eprobe_xap_a17 probe_xap_a17 0 xap.a17 0 1
Rhold_xap_a17 xap.a17 hold_xap_a17 {hold_resistance}
Vhold_xap_a17 hold_xap_a17 0 dc {hold_xap_a17} ac 0
Hsense_xap_a17 sense_xap_a17 0 Vhold_xap_a17 1
Eprobe_win probe_win 0 win 0 1
Rhold_win win hold_win {hold_resistance}
Vhold_win hold_win 0 dc {hold_win} ac 0
Hsense_win sense_win 0 Vhold_win 1
Eprobe_xtdc_h1 probe_xtdc_h1 0 xtdc.h1 0 1
Rhold_xtdc_h1 xtdc.h1 hold_xtdc_h1 {hold_resistance}
Vhold_xtdc_h1 hold_xtdc_h1 0 dc {hold_xtdc_h1} ac 0
Hsense_xtdc_h1 sense_xtdc_h1 0 Vhold_xtdc_h1 1
Eprobe_xtdc_h2 probe_xtdc_h2 0 xtdc.h2 0 1
Rhold_xtdc_h2 xtdc.h2 hold_xtdc_h2 {hold_resistance}
Vhold_xtdc_h2 hold_xtdc_h2 0 dc {hold_xtdc_h2} ac 0
Hsense_xtdc_h2 sense_xtdc_h2 0 Vhold_xtdc_h2 1
Eprobe_xtdc_h3 probe_xtdc_h3 0 xtdc.h3 0 1
Rhold_xtdc_h3 xtdc.h3 hold_xtdc_h3 {hold_resistance}
Vhold_xtdc_h3 hold_xtdc_h3 0 dc {hold_xtdc_h3} ac 0
Hsense_xtdc_h3 sense_xtdc_h3 0 Vhold_xtdc_h3 1
Eprobe_xtdc_h4 probe_xtdc_h4 0 xtdc.h4 0 1
Rhold_xtdc_h4 xtdc.h4 hold_xtdc_h4 {hold_resistance}
Vhold_xtdc_h4 hold_xtdc_h4 0 dc {hold_xtdc_h4} ac 0
Hsense_xtdc_h4 sense_xtdc_h4 0 Vhold_xtdc_h4 1
Eprobe_xtdc_n0 probe_xtdc_n0 0 xtdc.n0 0 1
Rhold_xtdc_n0 xtdc.n0 hold_xtdc_n0 {hold_resistance}
Vhold_xtdc_n0 hold_xtdc_n0 0 dc {hold_xtdc_n0} ac 0
Hsense_xtdc_n0 sense_xtdc_n0 0 Vhold_xtdc_n0 1
Eprobe_xtdc_n1 probe_xtdc_n1 0 xtdc.n1 0 1
Rhold_xtdc_n1 xtdc.n1 hold_xtdc_n1 {hold_resistance}
Vhold_xtdc_n1 hold_xtdc_n1 0 dc {hold_xtdc_n1} ac 0
Hsense_xtdc_n1 sense_xtdc_n1 0 Vhold_xtdc_n1 1
Eprobe_xtdc_n2 probe_xtdc_n2 0 xtdc.n2 0 1
Rhold_xtdc_n2 xtdc.n2 hold_xtdc_n2 {hold_resistance}
Vhold_xtdc_n2 hold_xtdc_n2 0 dc {hold_xtdc_n2} ac 0
Hsense_xtdc_n2 sense_xtdc_n2 0 Vhold_xtdc_n2 1
Eprobe_xtdc_n3 probe_xtdc_n3 0 xtdc.n3 0 1
Rhold_xtdc_n3 xtdc.n3 hold_xtdc_n3 {hold_resistance}
Vhold_xtdc_n3 hold_xtdc_n3 0 dc {hold_xtdc_n3} ac 0
Hsense_xtdc_n3 sense_xtdc_n3 0 Vhold_xtdc_n3 1
Eprobe_xtdc_n4 probe_xtdc_n4 0 xtdc.n4 0 1
Rhold_xtdc_n4 xtdc.n4 hold_xtdc_n4 {hold_resistance}
Vhold_xtdc_n4 hold_xtdc_n4 0 dc {hold_xtdc_n4} ac 0
Hsense_xtdc_n4 sense_xtdc_n4 0 Vhold_xtdc_n4 1
Eprobe_xtdc_n5 probe_xtdc_n5 0 xtdc.n5 0 1
Rhold_xtdc_n5 xtdc.n5 hold_xtdc_n5 {hold_resistance}
Vhold_xtdc_n5 hold_xtdc_n5 0 dc {hold_xtdc_n5} ac 0
Hsense_xtdc_n5 sense_xtdc_n5 0 Vhold_xtdc_n5 1
Eprobe_xtdc_n6 probe_xtdc_n6 0 xtdc.n6 0 1
Rhold_xtdc_n6 xtdc.n6 hold_xtdc_n6 {hold_resistance}
Vhold_xtdc_n6 hold_xtdc_n6 0 dc {hold_xtdc_n6} ac 0
Hsense_xtdc_n6 sense_xtdc_n6 0 Vhold_xtdc_n6 1
Eprobe_xtdc_n7 probe_xtdc_n7 0 xtdc.n7 0 1
Rhold_xtdc_n7 xtdc.n7 hold_xtdc_n7 {hold_resistance}
Vhold_xtdc_n7 hold_xtdc_n7 0 dc {hold_xtdc_n7} ac 0
Hsense_xtdc_n7 sense_xtdc_n7 0 Vhold_xtdc_n7 1
Eprobe_xtdc_n8 probe_xtdc_n8 0 xtdc.n8 0 1
Rhold_xtdc_n8 xtdc.n8 hold_xtdc_n8 {hold_resistance}
Vhold_xtdc_n8 hold_xtdc_n8 0 dc {hold_xtdc_n8} ac 0
Hsense_xtdc_n8 sense_xtdc_n8 0 Vhold_xtdc_n8 1
Eprobe_xtdc_n9 probe_xtdc_n9 0 xtdc.n9 0 1
Rhold_xtdc_n9 xtdc.n9 hold_xtdc_n9 {hold_resistance}
Vhold_xtdc_n9 hold_xtdc_n9 0 dc {hold_xtdc_n9} ac 0
Hsense_xtdc_n9 sense_xtdc_n9 0 Vhold_xtdc_n9 1
Eprobe_xtdc_n10 probe_xtdc_n10 0 xtdc.n10 0 1
Rhold_xtdc_n10 xtdc.n10 hold_xtdc_n10 {hold_resistance}
Vhold_xtdc_n10 hold_xtdc_n10 0 dc {hold_xtdc_n10} ac 0
Hsense_xtdc_n10 sense_xtdc_n10 0 Vhold_xtdc_n10 1
Eprobe_xtdc_n11 probe_xtdc_n11 0 xtdc.n11 0 1
Rhold_xtdc_n11 xtdc.n11 hold_xtdc_n11 {hold_resistance}
Vhold_xtdc_n11 hold_xtdc_n11 0 dc {hold_xtdc_n11} ac 0
Hsense_xtdc_n11 sense_xtdc_n11 0 Vhold_xtdc_n11 1
Eprobe_xtdc_n12 probe_xtdc_n12 0 xtdc.n12 0 1
Rhold_xtdc_n12 xtdc.n12 hold_xtdc_n12 {hold_resistance}
Vhold_xtdc_n12 hold_xtdc_n12 0 dc {hold_xtdc_n12} ac 0
Hsense_xtdc_n12 sense_xtdc_n12 0 Vhold_xtdc_n12 1
Eprobe_xtdc_n13 probe_xtdc_n13 0 xtdc.n13 0 1
Rhold_xtdc_n13 xtdc.n13 hold_xtdc_n13 {hold_resistance}
Vhold_xtdc_n13 hold_xtdc_n13 0 dc {hold_xtdc_n13} ac 0
Hsense_xtdc_n13 sense_xtdc_n13 0 Vhold_xtdc_n13 1
Eprobe_xtdc_n14 probe_xtdc_n14 0 xtdc.n14 0 1
Rhold_xtdc_n14 xtdc.n14 hold_xtdc_n14 {hold_resistance}
Vhold_xtdc_n14 hold_xtdc_n14 0 dc {hold_xtdc_n14} ac 0
Hsense_xtdc_n14 sense_xtdc_n14 0 Vhold_xtdc_n14 1
Eprobe_xtdc_n15 probe_xtdc_n15 0 xtdc.n15 0 1
Rhold_xtdc_n15 xtdc.n15 hold_xtdc_n15 {hold_resistance}
Vhold_xtdc_n15 hold_xtdc_n15 0 dc {hold_xtdc_n15} ac 0
Hsense_xtdc_n15 sense_xtdc_n15 0 Vhold_xtdc_n15 1
Eprobe_xtdc_n16 probe_xtdc_n16 0 xtdc.n16 0 1
Rhold_xtdc_n16 xtdc.n16 hold_xtdc_n16 {hold_resistance}
Vhold_xtdc_n16 hold_xtdc_n16 0 dc {hold_xtdc_n16} ac 0
Hsense_xtdc_n16 sense_xtdc_n16 0 Vhold_xtdc_n16 1
Eprobe_xtdc_n17 probe_xtdc_n17 0 xtdc.n17 0 1
Rhold_xtdc_n17 xtdc.n17 hold_xtdc_n17 {hold_resistance}
Vhold_xtdc_n17 hold_xtdc_n17 0 dc {hold_xtdc_n17} ac 0
Hsense_xtdc_n17 sense_xtdc_n17 0 Vhold_xtdc_n17 1
Eprobe_xtdc_n18 probe_xtdc_n18 0 xtdc.n18 0 1
Rhold_xtdc_n18 xtdc.n18 hold_xtdc_n18 {hold_resistance}
Vhold_xtdc_n18 hold_xtdc_n18 0 dc {hold_xtdc_n18} ac 0
Hsense_xtdc_n18 sense_xtdc_n18 0 Vhold_xtdc_n18 1
Eprobe_xtdc_n19 probe_xtdc_n19 0 xtdc.n19 0 1
Rhold_xtdc_n19 xtdc.n19 hold_xtdc_n19 {hold_resistance}
Vhold_xtdc_n19 hold_xtdc_n19 0 dc {hold_xtdc_n19} ac 0
Hsense_xtdc_n19 sense_xtdc_n19 0 Vhold_xtdc_n19 1
Eprobe_xtdc_n20 probe_xtdc_n20 0 xtdc.n20 0 1
Rhold_xtdc_n20 xtdc.n20 hold_xtdc_n20 {hold_resistance}
Vhold_xtdc_n20 hold_xtdc_n20 0 dc {hold_xtdc_n20} ac 0
Hsense_xtdc_n20 sense_xtdc_n20 0 Vhold_xtdc_n20 1
Eprobe_xtdc_n21 probe_xtdc_n21 0 xtdc.n21 0 1
Rhold_xtdc_n21 xtdc.n21 hold_xtdc_n21 {hold_resistance}
Vhold_xtdc_n21 hold_xtdc_n21 0 dc {hold_xtdc_n21} ac 0
Hsense_xtdc_n21 sense_xtdc_n21 0 Vhold_xtdc_n21 1
Eprobe_xtdc_n22 probe_xtdc_n22 0 xtdc.n22 0 1
Rhold_xtdc_n22 xtdc.n22 hold_xtdc_n22 {hold_resistance}
Vhold_xtdc_n22 hold_xtdc_n22 0 dc {hold_xtdc_n22} ac 0
Hsense_xtdc_n22 sense_xtdc_n22 0 Vhold_xtdc_n22 1
Eprobe_xtdc_n23 probe_xtdc_n23 0 xtdc.n23 0 1
Rhold_xtdc_n23 xtdc.n23 hold_xtdc_n23 {hold_resistance}
Vhold_xtdc_n23 hold_xtdc_n23 0 dc {hold_xtdc_n23} ac 0
Hsense_xtdc_n23 sense_xtdc_n23 0 Vhold_xtdc_n23 1
Eprobe_xtdc_n24 probe_xtdc_n24 0 xtdc.n24 0 1
Rhold_xtdc_n24 xtdc.n24 hold_xtdc_n24 {hold_resistance}
Vhold_xtdc_n24 hold_xtdc_n24 0 dc {hold_xtdc_n24} ac 0
Hsense_xtdc_n24 sense_xtdc_n24 0 Vhold_xtdc_n24 1
Eprobe_xtdc_n25 probe_xtdc_n25 0 xtdc.n25 0 1
Rhold_xtdc_n25 xtdc.n25 hold_xtdc_n25 {hold_resistance}
Vhold_xtdc_n25 hold_xtdc_n25 0 dc {hold_xtdc_n25} ac 0
Hsense_xtdc_n25 sense_xtdc_n25 0 Vhold_xtdc_n25 1
Eprobe_xtdc_n26 probe_xtdc_n26 0 xtdc.n26 0 1
Rhold_xtdc_n26 xtdc.n26 hold_xtdc_n26 {hold_resistance}
Vhold_xtdc_n26 hold_xtdc_n26 0 dc {hold_xtdc_n26} ac 0
Hsense_xtdc_n26 sense_xtdc_n26 0 Vhold_xtdc_n26 1
Eprobe_xtdc_n27 probe_xtdc_n27 0 xtdc.n27 0 1
Rhold_xtdc_n27 xtdc.n27 hold_xtdc_n27 {hold_resistance}
Vhold_xtdc_n27 hold_xtdc_n27 0 dc {hold_xtdc_n27} ac 0
Hsense_xtdc_n27 sense_xtdc_n27 0 Vhold_xtdc_n27 1
Eprobe_xtdc_n28 probe_xtdc_n28 0 xtdc.n28 0 1
Rhold_xtdc_n28 xtdc.n28 hold_xtdc_n28 {hold_resistance}
Vhold_xtdc_n28 hold_xtdc_n28 0 dc {hold_xtdc_n28} ac 0
Hsense_xtdc_n28 sense_xtdc_n28 0 Vhold_xtdc_n28 1
Eprobe_xtdc_n29 probe_xtdc_n29 0 xtdc.n29 0 1
Rhold_xtdc_n29 xtdc.n29 hold_xtdc_n29 {hold_resistance}
Vhold_xtdc_n29 hold_xtdc_n29 0 dc {hold_xtdc_n29} ac 0
Hsense_xtdc_n29 sense_xtdc_n29 0 Vhold_xtdc_n29 1
Eprobe_xtdc_n30 probe_xtdc_n30 0 xtdc.n30 0 1
Rhold_xtdc_n30 xtdc.n30 hold_xtdc_n30 {hold_resistance}
Vhold_xtdc_n30 hold_xtdc_n30 0 dc {hold_xtdc_n30} ac 0
Hsense_xtdc_n30 sense_xtdc_n30 0 Vhold_xtdc_n30 1
Eprobe_xtdc_n31 probe_xtdc_n31 0 xtdc.n31 0 1
Rhold_xtdc_n31 xtdc.n31 hold_xtdc_n31 {hold_resistance}
Vhold_xtdc_n31 hold_xtdc_n31 0 dc {hold_xtdc_n31} ac 0
Hsense_xtdc_n31 sense_xtdc_n31 0 Vhold_xtdc_n31 1
Eprobe_xtdc_n32 probe_xtdc_n32 0 xtdc.n32 0 1
Rhold_xtdc_n32 xtdc.n32 hold_xtdc_n32 {hold_resistance}
Vhold_xtdc_n32 hold_xtdc_n32 0 dc {hold_xtdc_n32} ac 0
Hsense_xtdc_n32 sense_xtdc_n32 0 Vhold_xtdc_n32 1
Eprobe_xtdc_n33 probe_xtdc_n33 0 xtdc.n33 0 1
Rhold_xtdc_n33 xtdc.n33 hold_xtdc_n33 {hold_resistance}
Vhold_xtdc_n33 hold_xtdc_n33 0 dc {hold_xtdc_n33} ac 0
Hsense_xtdc_n33 sense_xtdc_n33 0 Vhold_xtdc_n33 1
Eprobe_xtdc_n34 probe_xtdc_n34 0 xtdc.n34 0 1
Rhold_xtdc_n34 xtdc.n34 hold_xtdc_n34 {hold_resistance}
Vhold_xtdc_n34 hold_xtdc_n34 0 dc {hold_xtdc_n34} ac 0
Hsense_xtdc_n34 sense_xtdc_n34 0 Vhold_xtdc_n34 1
Eprobe_xtdc_n35 probe_xtdc_n35 0 xtdc.n35 0 1
Rhold_xtdc_n35 xtdc.n35 hold_xtdc_n35 {hold_resistance}
Vhold_xtdc_n35 hold_xtdc_n35 0 dc {hold_xtdc_n35} ac 0
Hsense_xtdc_n35 sense_xtdc_n35 0 Vhold_xtdc_n35 1
Eprobe_xtdc_n36 probe_xtdc_n36 0 xtdc.n36 0 1
Rhold_xtdc_n36 xtdc.n36 hold_xtdc_n36 {hold_resistance}
Vhold_xtdc_n36 hold_xtdc_n36 0 dc {hold_xtdc_n36} ac 0
Hsense_xtdc_n36 sense_xtdc_n36 0 Vhold_xtdc_n36 1
Eprobe_xtdc_n37 probe_xtdc_n37 0 xtdc.n37 0 1
Rhold_xtdc_n37 xtdc.n37 hold_xtdc_n37 {hold_resistance}
Vhold_xtdc_n37 hold_xtdc_n37 0 dc {hold_xtdc_n37} ac 0
Hsense_xtdc_n37 sense_xtdc_n37 0 Vhold_xtdc_n37 1
Eprobe_xtdc_n38 probe_xtdc_n38 0 xtdc.n38 0 1
Rhold_xtdc_n38 xtdc.n38 hold_xtdc_n38 {hold_resistance}
Vhold_xtdc_n38 hold_xtdc_n38 0 dc {hold_xtdc_n38} ac 0
Hsense_xtdc_n38 sense_xtdc_n38 0 Vhold_xtdc_n38 1
Eprobe_xtdc_n39 probe_xtdc_n39 0 xtdc.n39 0 1
Rhold_xtdc_n39 xtdc.n39 hold_xtdc_n39 {hold_resistance}
Vhold_xtdc_n39 hold_xtdc_n39 0 dc {hold_xtdc_n39} ac 0
Hsense_xtdc_n39 sense_xtdc_n39 0 Vhold_xtdc_n39 1
Eprobe_xtdc_n40 probe_xtdc_n40 0 xtdc.n40 0 1
Rhold_xtdc_n40 xtdc.n40 hold_xtdc_n40 {hold_resistance}
Vhold_xtdc_n40 hold_xtdc_n40 0 dc {hold_xtdc_n40} ac 0
Hsense_xtdc_n40 sense_xtdc_n40 0 Vhold_xtdc_n40 1
Eprobe_xtdc_n41 probe_xtdc_n41 0 xtdc.n41 0 1
Rhold_xtdc_n41 xtdc.n41 hold_xtdc_n41 {hold_resistance}
Vhold_xtdc_n41 hold_xtdc_n41 0 dc {hold_xtdc_n41} ac 0
Hsense_xtdc_n41 sense_xtdc_n41 0 Vhold_xtdc_n41 1
Eprobe_xtdc_n42 probe_xtdc_n42 0 xtdc.n42 0 1
Rhold_xtdc_n42 xtdc.n42 hold_xtdc_n42 {hold_resistance}
Vhold_xtdc_n42 hold_xtdc_n42 0 dc {hold_xtdc_n42} ac 0
Hsense_xtdc_n42 sense_xtdc_n42 0 Vhold_xtdc_n42 1
Eprobe_xtdc_n43 probe_xtdc_n43 0 xtdc.n43 0 1
Rhold_xtdc_n43 xtdc.n43 hold_xtdc_n43 {hold_resistance}
Vhold_xtdc_n43 hold_xtdc_n43 0 dc {hold_xtdc_n43} ac 0
Hsense_xtdc_n43 sense_xtdc_n43 0 Vhold_xtdc_n43 1
Eprobe_xtdc_n44 probe_xtdc_n44 0 xtdc.n44 0 1
Rhold_xtdc_n44 xtdc.n44 hold_xtdc_n44 {hold_resistance}
Vhold_xtdc_n44 hold_xtdc_n44 0 dc {hold_xtdc_n44} ac 0
Hsense_xtdc_n44 sense_xtdc_n44 0 Vhold_xtdc_n44 1
Eprobe_xtdc_n45 probe_xtdc_n45 0 xtdc.n45 0 1
Rhold_xtdc_n45 xtdc.n45 hold_xtdc_n45 {hold_resistance}
Vhold_xtdc_n45 hold_xtdc_n45 0 dc {hold_xtdc_n45} ac 0
Hsense_xtdc_n45 sense_xtdc_n45 0 Vhold_xtdc_n45 1
Eprobe_xtdc_n46 probe_xtdc_n46 0 xtdc.n46 0 1
Rhold_xtdc_n46 xtdc.n46 hold_xtdc_n46 {hold_resistance}
Vhold_xtdc_n46 hold_xtdc_n46 0 dc {hold_xtdc_n46} ac 0
Hsense_xtdc_n46 sense_xtdc_n46 0 Vhold_xtdc_n46 1
Eprobe_xtdc_n47 probe_xtdc_n47 0 xtdc.n47 0 1
Rhold_xtdc_n47 xtdc.n47 hold_xtdc_n47 {hold_resistance}
Vhold_xtdc_n47 hold_xtdc_n47 0 dc {hold_xtdc_n47} ac 0
Hsense_xtdc_n47 sense_xtdc_n47 0 Vhold_xtdc_n47 1
Eprobe_xtdc_n48 probe_xtdc_n48 0 xtdc.n48 0 1
Rhold_xtdc_n48 xtdc.n48 hold_xtdc_n48 {hold_resistance}
Vhold_xtdc_n48 hold_xtdc_n48 0 dc {hold_xtdc_n48} ac 0
Hsense_xtdc_n48 sense_xtdc_n48 0 Vhold_xtdc_n48 1
Eprobe_xtdc_n49 probe_xtdc_n49 0 xtdc.n49 0 1
Rhold_xtdc_n49 xtdc.n49 hold_xtdc_n49 {hold_resistance}
Vhold_xtdc_n49 hold_xtdc_n49 0 dc {hold_xtdc_n49} ac 0
Hsense_xtdc_n49 sense_xtdc_n49 0 Vhold_xtdc_n49 1
Eprobe_xtdc_n50 probe_xtdc_n50 0 xtdc.n50 0 1
Rhold_xtdc_n50 xtdc.n50 hold_xtdc_n50 {hold_resistance}
Vhold_xtdc_n50 hold_xtdc_n50 0 dc {hold_xtdc_n50} ac 0
Hsense_xtdc_n50 sense_xtdc_n50 0 Vhold_xtdc_n50 1
Eprobe_xtdc_n51 probe_xtdc_n51 0 xtdc.n51 0 1
Rhold_xtdc_n51 xtdc.n51 hold_xtdc_n51 {hold_resistance}
Vhold_xtdc_n51 hold_xtdc_n51 0 dc {hold_xtdc_n51} ac 0
Hsense_xtdc_n51 sense_xtdc_n51 0 Vhold_xtdc_n51 1
Eprobe_xtdc_n52 probe_xtdc_n52 0 xtdc.n52 0 1
Rhold_xtdc_n52 xtdc.n52 hold_xtdc_n52 {hold_resistance}
Vhold_xtdc_n52 hold_xtdc_n52 0 dc {hold_xtdc_n52} ac 0
Hsense_xtdc_n52 sense_xtdc_n52 0 Vhold_xtdc_n52 1
