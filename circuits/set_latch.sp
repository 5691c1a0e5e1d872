* Set-only edge latch
.subckt set_latch clk rst rstb q vdd vss

* ready, charged while clk is low
* A clk high during reset empties m, so a clk already high at release must
* fall and rise again before q sets. m holds for at most one reference cycle.
Np1 m clk vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn2 m rst n1 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ rst next to m, so a released m shares no charge with n1
Nn1 n1 clk vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0

* set on the first clk rise while ready and released
* rstb sits in the set stack, so no clk edge fights the reset.
Nn5 qb clk s1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: clock next to qb keeps the set delay short
Nn6 s1 m s2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nn9 s2 rstb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Np5 qb rstb vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np6 q qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives one arbiter input
Nn7 q qb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np7 qb q vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ weak keeper
Nn8 qb q vss vss nmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

Cw_m m vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_qb qb vss {cwire}
Cw_q q vss {cwire}
.ends set_latch
