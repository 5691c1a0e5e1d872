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

* Dither bits low, so k = 0
Vdither dither_src 0 0
Rdither0 dither_src dither0 100
Rdither1 dither_src dither1 100
Cdither0 dither0 0 2f
Cdither1 dither1 0 2f

* Reference buffer, aperture and TDC
Xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
Xap ref_clk trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 @LINE@ win ctl_clk vdd 0 aperture
Cctl ctl_clk 0 5f
Xtdc win dco_tdc ref_clk arm_n @LINE@ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 sign vdd 0 tdc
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
* The script appends one probe and hold for every chain node it finds in the cells.
