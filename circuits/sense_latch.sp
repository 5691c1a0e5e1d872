* Line sampling latch
.subckt sense_latch clk inp inn q vdd vss

* tail and input pair
Nn0 tail clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: limits kickback onto the line
Nn1 x inp tail vss nmos_lvt l=20n nfin=4 $ 4 fins: resolves small line differences quickly
Nn2 y inn tail vss nmos_lvt l=20n nfin=4 $ matches Nn1

* cross-coupled pair
Nn3 qm q x vss nmos_lvt l=20n nfin=1
Nn4 q qm y vss nmos_lvt l=20n nfin=1
Np3 qm q vdd vdd pmos_lvt l=20n nfin=1
Np4 q qm vdd vdd pmos_lvt l=20n nfin=1

* precharge while clk is low
Np1 qm clk vdd vdd pmos_lvt l=20n nfin=1
Np2 q clk vdd vdd pmos_lvt l=20n nfin=1

Cw_tail tail vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_qm qm vss {cwire}
Cw_q q vss {cwire}
.ends sense_latch
