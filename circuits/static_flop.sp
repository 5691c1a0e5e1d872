* Static master-slave flip-flop
.subckt static_flop clk d clr q qb vdd vss

* local inverted clock
Np1 clkb clk vdd vdd pmos_lvt l=20n nfin=1 $ drives two gates only
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=1

* master, transparent while clk is low
Np2 d clk m vdd pmos_lvt l=20n nfin=2 $ write path outdrives the l=40n keeper
Nn2 d clkb m vss nmos_lvt l=20n nfin=2
Np3 a m vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave through its gate
Nn3 a m vss vss nmos_lvt l=20n nfin=2
Np4 m a vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, holds with the clock stopped
Nn4 m a vss vss nmos_lvt l=40n nfin=1

* clear the master
* Clear acts with clk high, so the slave passes the cleared master straight to q.
Nn5 m clr vss vss nmos_lvt l=20n nfin=2 $ outdrives the keeper pull-up

* slave, transparent while clk is high
Np6 a clkb s vdd pmos_lvt l=20n nfin=2 $ outdrives the slave keeper
Nn6 a clk s vss nmos_lvt l=20n nfin=2
Np7 q s vdd vdd pmos_lvt l=20n nfin=2 $ drives the output load and qb
Nn7 q s vss vss nmos_lvt l=20n nfin=2
Np8 s q vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper
Nn8 s q vss vss nmos_lvt l=40n nfin=1

* complement output
Np9 qb q vdd vdd pmos_lvt l=20n nfin=2 $ drives d and the next bit's clock
Nn9 qb q vss vss nmos_lvt l=20n nfin=2

* wiring
Cw_clkb clkb vss {cwire}
Cw_m m vss {cwire}
Cw_a a vss {cwire}
Cw_s s vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends static_flop
