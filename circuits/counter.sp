* Twelve-bit ripple counter
.subckt counter clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss

* inverted clear for the TSPC bits
Np1 clrb clr vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ clear is slow, minimum size
Nn1 clrb clr vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* gate the clock, ckb rests high while en is low
Np2 ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the prescaler output
Np3 ckb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nn2 ckb clk cks vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ stacked pull-down drives thirty fins of clock
Nn3 cks en vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0

* bits 0 to 2, synchronous TSPC on ckb
* Every TSPC bit shares the stopped clock level, so one keeper per bit holds the count.
Xbit0 ckb x0 clrb x0 vdd vss tspc_flop
Xbit1 ckb d1 clrb x1 vdd vss tspc_flop
Xbit2 ckb d2 clrb x2 vdd vss tspc_flop

* outputs and keepers of bits 0 to 2
Np4 q0 x0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the toggle muxes and the output load
Nn4 q0 x0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np5 x0 q0 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ weak keeper, holds qb with ckb high
Nn5 x0 q0 vss vss nmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np6 q1 x1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nn6 q1 x1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np7 x1 q1 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn7 x1 q1 vss vss nmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np8 q2 x2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nn8 q2 x2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np9 x2 q2 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn9 x2 q2 vss vss nmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* toggle bit 1 when q0 is high
Np10 x1 x0 d1 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ drives a TSPC input only
Nn10 x1 q0 d1 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np11 q1 q0 d1 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn11 q1 x0 d1 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* toggle bit 2 when q0 and q1 are high
Np12 x2 x1 t2 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn12 x2 q1 t2 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np13 q2 q1 t2 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn13 q2 x1 t2 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np14 t2 x0 d2 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn14 t2 q0 d2 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np15 q2 q0 d2 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn15 q2 x0 d2 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* bits 3 to 11, static ripple stages clocked by the bit below
Xbit3 x2 q3b clr q3 q3b vdd vss static_flop
Xbit4 q3b q4b clr q4 q4b vdd vss static_flop
Xbit5 q4b q5b clr q5 q5b vdd vss static_flop
Xbit6 q5b q6b clr q6 q6b vdd vss static_flop
Xbit7 q6b q7b clr q7 q7b vdd vss static_flop
Xbit8 q7b q8b clr q8 q8b vdd vss static_flop
Xbit9 q8b q9b clr q9 q9b vdd vss static_flop
Xbit10 q9b q10b clr q10 q10b vdd vss static_flop
Xbit11 q10b q11b clr q11 q11b vdd vss static_flop

* wiring
Cw_clrb clrb vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_cks cks vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_q8 q8 vss {cwire}
Cw_q9 q9 vss {cwire}
Cw_q10 q10 vss {cwire}
Cw_q11 q11 vss {cwire}
Cw_q3b q3b vss {cwire}
Cw_q4b q4b vss {cwire}
Cw_q5b q5b vss {cwire}
Cw_q6b q6b vss {cwire}
Cw_q7b q7b vss {cwire}
Cw_q8b q8b vss {cwire}
Cw_q9b q9b vss {cwire}
Cw_q10b q10b vss {cwire}
Cw_q11b q11b vss {cwire}
.ends counter
