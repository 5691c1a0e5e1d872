* Sense-amplifier flip-flop
.subckt sense_amp_flop clk d dn q qn vdd vss

* tail and input pair
Nn0 tail clk vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: a fast decision keeps the stop offset short
Nn1 x d tail vss nmos_lvt l=20n nfin=1 asej=0 adej=0 psej=0 pdej=0 $ 1 fin: light load on win and dco_tdc
Nn2 y dn tail vss nmos_lvt l=20n nfin=1 asej=0 adej=0 psej=0 pdej=0 $ matches Nn1

* cross-coupled pair
Nn3 sn rn x vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nn4 rn sn y vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np3 sn rn vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np4 rn sn vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* precharge while clk is low
Np1 sn clk vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np2 rn clk vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* set-reset latch holds through precharge
Nn5 q sn s1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: drives the stop buffer
Nn6 s1 qn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Np5 q sn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np6 q qn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nn7 qn rn r1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirrors the set side
Nn8 r1 q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Np7 qn rn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Np8 qn q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

Cw_tail tail vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_sn sn vss {cwire}
Cw_rn rn vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_q q vss {cwire}
Cw_qn qn vss {cwire}
.ends sense_amp_flop
