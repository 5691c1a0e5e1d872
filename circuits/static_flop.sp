* Static master-slave flip-flop
.subckt static_flop clk d clr q qb vdd vss

* local inverted clock
Np1 clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ drives two gates only
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* master, transparent while clk is low
Np2 d clk m vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ write path outdrives the l=40n keeper
Nn2 d clkb m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np3 a m vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the slave through its gate
Nn3 a m vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np4 m a vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ weak keeper, holds with the clock stopped
Nn4 m a vss vss nmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* clear the master
* Clear acts with clk high, so the slave passes the cleared master straight to q.
Nn5 m clr vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ outdrives the keeper pull-up

* slave, transparent while clk is high
Np6 a clkb s vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ outdrives the slave keeper
Nn6 a clk s vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np7 q s vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the output load and qb
Nn7 q s vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np8 s q vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ weak keeper
Nn8 s q vss vss nmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* complement output
Np9 qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives d and the next bit's clock
Nn9 qb q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* wiring
Cw_clkb clkb vss {cwire}
Cw_m m vss {cwire}
Cw_a a vss {cwire}
Cw_s s vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends static_flop
