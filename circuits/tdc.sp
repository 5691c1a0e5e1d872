* Delay-line TDC
.subckt tdc win dco_tdc ref_clk arm_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 sign vdd vss

* line head
* Five inverters hold the line back by part of the stop delay, which trims the stop offset.
Nnh1 h1 win vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ 1 fin: n0 sees the same edge as every later node
Nph1 h1 win vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnh2 h2 h1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nph2 h2 h1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnh3 h3 h2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nph3 h3 h2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnh4 h4 h3 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nph4 h4 h3 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnh5 n0 h4 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nph5 n0 h4 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* delay line
* n0 falls when win rises, so even nodes fall and odd nodes rise on the window edge.
Nnl0 n1 n0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ 1 fin: the line capacitors set tau
Npl0 n1 n0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl1 n2 n1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl1 n2 n1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl2 n3 n2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl2 n3 n2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl3 n4 n3 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl3 n4 n3 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl4 n5 n4 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl4 n5 n4 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl5 n6 n5 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl5 n6 n5 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl6 n7 n6 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl6 n7 n6 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl7 n8 n7 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl7 n8 n7 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl8 n9 n8 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl8 n9 n8 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl9 n10 n9 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl9 n10 n9 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl10 n11 n10 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl10 n11 n10 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl11 n12 n11 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl11 n12 n11 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl12 n13 n12 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl12 n13 n12 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl13 n14 n13 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl13 n14 n13 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl14 n15 n14 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl14 n15 n14 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl15 n16 n15 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl15 n16 n15 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl16 n17 n16 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl16 n17 n16 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl17 n18 n17 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl17 n18 n17 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl18 n19 n18 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl18 n19 n18 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl19 n20 n19 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl19 n20 n19 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl20 n21 n20 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl20 n21 n20 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl21 n22 n21 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl21 n22 n21 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl22 n23 n22 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl22 n23 n22 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl23 n24 n23 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl23 n24 n23 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl24 n25 n24 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl24 n25 n24 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl25 n26 n25 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl25 n26 n25 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl26 n27 n26 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl26 n27 n26 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl27 n28 n27 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl27 n28 n27 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl28 n29 n28 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl28 n29 n28 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl29 n30 n29 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl29 n30 n29 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl30 n31 n30 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl30 n31 n30 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl31 n32 n31 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl31 n32 n31 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl32 n33 n32 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl32 n33 n32 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl33 n34 n33 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl33 n34 n33 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl34 n35 n34 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl34 n35 n34 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl35 n36 n35 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl35 n36 n35 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl36 n37 n36 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl36 n37 n36 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl37 n38 n37 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl37 n38 n37 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl38 n39 n38 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl38 n39 n38 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl39 n40 n39 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl39 n40 n39 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl40 n41 n40 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl40 n41 n40 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl41 n42 n41 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl41 n42 n41 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl42 n43 n42 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl42 n43 n42 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl43 n44 n43 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl43 n44 n43 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl44 n45 n44 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl44 n45 n44 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl45 n46 n45 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl45 n46 n45 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl46 n47 n46 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl46 n47 n46 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl47 n48 n47 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl47 n48 n47 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl48 n49 n48 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl48 n49 n48 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl49 n50 n49 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl49 n50 n49 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl50 n51 n50 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl50 n51 n50 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnl51 n52 n51 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npl51 n52 n51 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* end load
Nnl52 n53 n52 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ gives n52 the edge of an inner node
Npl52 n53 n52 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* stop, the window retimed to the DCO
* The flop compares win with its own inverse, so a closed window
* is a full-swing decision that clears stop within a 6 GHz clock-high phase at ss.
Nnwb winb win vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ 1 fin: drives one flop input
Npwb winb win vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Xretime dco_tdc win winb stop_q stop_qn vdd vss sense_amp_flop
Nnb1 stop_b stop_q vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: fanout of four into the stop driver
Npb1 stop_b stop_q vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nnb2 stop stop_b vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 fins: 52 latch clocks
Npb2 stop stop_b vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}

* line samplers
* Inputs swap on alternate stages, so q is a plain thermometer code.
Xs0 stop n1 n0 q0 vdd vss sense_latch
Xs1 stop n1 n2 q1 vdd vss sense_latch
Xs2 stop n3 n2 q2 vdd vss sense_latch
Xs3 stop n3 n4 q3 vdd vss sense_latch
Xs4 stop n5 n4 q4 vdd vss sense_latch
Xs5 stop n5 n6 q5 vdd vss sense_latch
Xs6 stop n7 n6 q6 vdd vss sense_latch
Xs7 stop n7 n8 q7 vdd vss sense_latch
Xs8 stop n9 n8 q8 vdd vss sense_latch
Xs9 stop n9 n10 q9 vdd vss sense_latch
Xs10 stop n11 n10 q10 vdd vss sense_latch
Xs11 stop n11 n12 q11 vdd vss sense_latch
Xs12 stop n13 n12 q12 vdd vss sense_latch
Xs13 stop n13 n14 q13 vdd vss sense_latch
Xs14 stop n15 n14 q14 vdd vss sense_latch
Xs15 stop n15 n16 q15 vdd vss sense_latch
Xs16 stop n17 n16 q16 vdd vss sense_latch
Xs17 stop n17 n18 q17 vdd vss sense_latch
Xs18 stop n19 n18 q18 vdd vss sense_latch
Xs19 stop n19 n20 q19 vdd vss sense_latch
Xs20 stop n21 n20 q20 vdd vss sense_latch
Xs21 stop n21 n22 q21 vdd vss sense_latch
Xs22 stop n23 n22 q22 vdd vss sense_latch
Xs23 stop n23 n24 q23 vdd vss sense_latch
Xs24 stop n25 n24 q24 vdd vss sense_latch
Xs25 stop n25 n26 q25 vdd vss sense_latch
Xs26 stop n27 n26 q26 vdd vss sense_latch
Xs27 stop n27 n28 q27 vdd vss sense_latch
Xs28 stop n29 n28 q28 vdd vss sense_latch
Xs29 stop n29 n30 q29 vdd vss sense_latch
Xs30 stop n31 n30 q30 vdd vss sense_latch
Xs31 stop n31 n32 q31 vdd vss sense_latch
Xs32 stop n33 n32 q32 vdd vss sense_latch
Xs33 stop n33 n34 q33 vdd vss sense_latch
Xs34 stop n35 n34 q34 vdd vss sense_latch
Xs35 stop n35 n36 q35 vdd vss sense_latch
Xs36 stop n37 n36 q36 vdd vss sense_latch
Xs37 stop n37 n38 q37 vdd vss sense_latch
Xs38 stop n39 n38 q38 vdd vss sense_latch
Xs39 stop n39 n40 q39 vdd vss sense_latch
Xs40 stop n41 n40 q40 vdd vss sense_latch
Xs41 stop n41 n42 q41 vdd vss sense_latch
Xs42 stop n43 n42 q42 vdd vss sense_latch
Xs43 stop n43 n44 q43 vdd vss sense_latch
Xs44 stop n45 n44 q44 vdd vss sense_latch
Xs45 stop n45 n46 q45 vdd vss sense_latch
Xs46 stop n47 n46 q46 vdd vss sense_latch
Xs47 stop n47 n48 q47 vdd vss sense_latch
Xs48 stop n49 n48 q48 vdd vss sense_latch
Xs49 stop n49 n50 q49 vdd vss sense_latch
Xs50 stop n51 n50 q50 vdd vss sense_latch
Xs51 stop n51 n52 q51 vdd vss sense_latch

* sign reset
* rst holds both sign latches clear once win has closed and until arm_n falls,
* a few stages ahead of ref_clk, so the decision holds past ctl_clk.
Nnr1 rstb arm_n r2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nnr2 r2 winb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Npr1 rstb arm_n vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: a fast release drives both set stacks
Npr2 rstb winb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nnr3 rst rstb vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npr3 rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* sign requests, set by the first rising edge of each clock after arming
* A DCO edge before arm_n falls leaves the DCO latch to the next edge, which reads as late.
Xreq_ref ref_clk rst rstb req_ref vdd vss set_latch
Xreq_dco dco_tdc rst rstb req_dco vdd vss set_latch

* mutual exclusion of the requests
* The requests hold until rst, so the grant holds with them.
Nnm1 g_ref_n req_ref na1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nnm2 na1 g_dco_n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Npm1 g_ref_n req_ref vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npm2 g_ref_n g_dco_n vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnm3 g_dco_n req_dco nb1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nnm4 nb1 g_ref_n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Npm3 g_dco_n req_dco vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npm4 g_dco_n g_ref_n vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* metastability filter, a grant passes only once the pair has split
Npf1 g_ref g_ref_n g_dco_n vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnf1 g_ref g_ref_n vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npf2 g_dco g_dco_n g_ref_n vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnf2 g_dco g_dco_n vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* sign output, high when the DCO edge came first
Nno1 sign_n g_dco vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npo1 sign_n g_dco vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nno2 sign sign_n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: drives the control's input
Npo2 sign sign_n vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nno3 ref_n g_ref vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ matches the sign inverter's load on the other grant
Npo3 ref_n g_ref vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_h4 h4 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}
Cw_n9 n9 vss {cwire}
Cw_n10 n10 vss {cwire}
Cw_n11 n11 vss {cwire}
Cw_n12 n12 vss {cwire}
Cw_n13 n13 vss {cwire}
Cw_n14 n14 vss {cwire}
Cw_n15 n15 vss {cwire}
Cw_n16 n16 vss {cwire}
Cw_n17 n17 vss {cwire}
Cw_n18 n18 vss {cwire}
Cw_n19 n19 vss {cwire}
Cw_n20 n20 vss {cwire}
Cw_n21 n21 vss {cwire}
Cw_n22 n22 vss {cwire}
Cw_n23 n23 vss {cwire}
Cw_n24 n24 vss {cwire}
Cw_n25 n25 vss {cwire}
Cw_n26 n26 vss {cwire}
Cw_n27 n27 vss {cwire}
Cw_n28 n28 vss {cwire}
Cw_n29 n29 vss {cwire}
Cw_n30 n30 vss {cwire}
Cw_n31 n31 vss {cwire}
Cw_n32 n32 vss {cwire}
Cw_n33 n33 vss {cwire}
Cw_n34 n34 vss {cwire}
Cw_n35 n35 vss {cwire}
Cw_n36 n36 vss {cwire}
Cw_n37 n37 vss {cwire}
Cw_n38 n38 vss {cwire}
Cw_n39 n39 vss {cwire}
Cw_n40 n40 vss {cwire}
Cw_n41 n41 vss {cwire}
Cw_n42 n42 vss {cwire}
Cw_n43 n43 vss {cwire}
Cw_n44 n44 vss {cwire}
Cw_n45 n45 vss {cwire}
Cw_n46 n46 vss {cwire}
Cw_n47 n47 vss {cwire}
Cw_n48 n48 vss {cwire}
Cw_n49 n49 vss {cwire}
Cw_n50 n50 vss {cwire}
Cw_n51 n51 vss {cwire}
Cw_n52 n52 vss {cwire}
Cw_n53 n53 vss {cwire}
Cw_winb winb vss {cwire}
Cw_stop_q stop_q vss {cwire}
Cw_stop_qn stop_qn vss {cwire}
Cw_stop_b stop_b vss {cwire}
Cw_stop stop vss {cwire}
Cw_sign_n sign_n vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_rst rst vss {cwire}
Cw_req_ref req_ref vss {cwire}
Cw_req_dco req_dco vss {cwire}
Cw_na1 na1 vss {cwire}
Cw_nb1 nb1 vss {cwire}
Cw_g_ref_n g_ref_n vss {cwire}
Cw_g_dco_n g_dco_n vss {cwire}
Cw_g_ref g_ref vss {cwire}
Cw_g_dco g_dco vss {cwire}
Cw_ref_n ref_n vss {cwire}

* line loads
* The latch inputs add little load while their tails float, so a small capacitor sets tau.
Cl_n0 n0 vss {0.20f*cfac} $ 0.20 fF: with the stage's 0.06 fF of drain junction, about 7.2 ps a stage at ff
Cl_n1 n1 vss {0.20f*cfac}
Cl_n2 n2 vss {0.20f*cfac}
Cl_n3 n3 vss {0.20f*cfac}
Cl_n4 n4 vss {0.20f*cfac}
Cl_n5 n5 vss {0.20f*cfac}
Cl_n6 n6 vss {0.20f*cfac}
Cl_n7 n7 vss {0.20f*cfac}
Cl_n8 n8 vss {0.20f*cfac}
Cl_n9 n9 vss {0.20f*cfac}
Cl_n10 n10 vss {0.20f*cfac}
Cl_n11 n11 vss {0.20f*cfac}
Cl_n12 n12 vss {0.20f*cfac}
Cl_n13 n13 vss {0.20f*cfac}
Cl_n14 n14 vss {0.20f*cfac}
Cl_n15 n15 vss {0.20f*cfac}
Cl_n16 n16 vss {0.20f*cfac}
Cl_n17 n17 vss {0.20f*cfac}
Cl_n18 n18 vss {0.20f*cfac}
Cl_n19 n19 vss {0.20f*cfac}
Cl_n20 n20 vss {0.20f*cfac}
Cl_n21 n21 vss {0.20f*cfac}
Cl_n22 n22 vss {0.20f*cfac}
Cl_n23 n23 vss {0.20f*cfac}
Cl_n24 n24 vss {0.20f*cfac}
Cl_n25 n25 vss {0.20f*cfac}
Cl_n26 n26 vss {0.20f*cfac}
Cl_n27 n27 vss {0.20f*cfac}
Cl_n28 n28 vss {0.20f*cfac}
Cl_n29 n29 vss {0.20f*cfac}
Cl_n30 n30 vss {0.20f*cfac}
Cl_n31 n31 vss {0.20f*cfac}
Cl_n32 n32 vss {0.20f*cfac}
Cl_n33 n33 vss {0.20f*cfac}
Cl_n34 n34 vss {0.20f*cfac}
Cl_n35 n35 vss {0.20f*cfac}
Cl_n36 n36 vss {0.20f*cfac}
Cl_n37 n37 vss {0.20f*cfac}
Cl_n38 n38 vss {0.20f*cfac}
Cl_n39 n39 vss {0.20f*cfac}
Cl_n40 n40 vss {0.20f*cfac}
Cl_n41 n41 vss {0.20f*cfac}
Cl_n42 n42 vss {0.20f*cfac}
Cl_n43 n43 vss {0.20f*cfac}
Cl_n44 n44 vss {0.20f*cfac}
Cl_n45 n45 vss {0.20f*cfac}
Cl_n46 n46 vss {0.20f*cfac}
Cl_n47 n47 vss {0.20f*cfac}
Cl_n48 n48 vss {0.20f*cfac}
Cl_n49 n49 vss {0.20f*cfac}
Cl_n50 n50 vss {0.20f*cfac}
Cl_n51 n51 vss {0.20f*cfac}
Cl_n52 n52 vss {0.20f*cfac}
.ends tdc
