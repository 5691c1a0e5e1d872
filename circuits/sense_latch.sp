* Line sampling latch
.subckt sense_latch clk inp inn q vdd vss

* tail and input pair
Nn0 tail clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 $ 2 fins: limits kickback onto the line
Nn1 x inp tail vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: resolves small line differences quickly
Nn2 y inn tail vss nmos_lvt l=20n nfin=4 asej=0 adej={4*fin_area} psej=0 pdej={4*fin_perimeter} $ matches Nn1

* cross-coupled pair
Nn3 qm q x vss nmos_lvt l=20n nfin=1 asej=0 adej={fin_area} psej=0 pdej={fin_perimeter}
Nn4 q qm y vss nmos_lvt l=20n nfin=1 asej=0 adej={fin_area} psej=0 pdej={fin_perimeter}
Np3 qm q vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np4 q qm vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* precharge while clk is low
Np1 qm clk vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np2 q clk vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

Cw_tail tail vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_qm qm vss {cwire}
Cw_q q vss {cwire}
.ends sense_latch
