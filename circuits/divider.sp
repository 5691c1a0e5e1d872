* TSPC prescaler
.subckt divider in en ratio0 ratio1 out vdd vss

* gate the input, ck rests high while en is low
Np1 ck in vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the DCO tap
Np2 ck en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nn1 ck in cks vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ stacked pull-down drives ten fins of clock at 6.5 GHz
Nn2 cks en vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej=0 psej={4*fin_perimeter} pdej=0

* three toggle stages, each cleared to its rest state by en low
Xdiv2 ck x1 en x1 vdd vss tspc_flop
Xdiv4 x1 x2 en x2 vdd vss tspc_flop
Xdiv8 x2 x3 en x3 vdd vss tspc_flop

* ratio select
Np3 ratio0b ratio0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ static select, minimum size
Nn3 ratio0b ratio0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np4 ratio1b ratio1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn4 ratio1b ratio1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np5 x1 ratio0 y vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ one fin keeps the load on the stage outputs small
Nn5 x1 ratio0b y vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np6 x2 ratio0b y vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn6 x2 ratio0 y vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np7 y ratio1 z vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn7 y ratio1b z vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np8 x3 ratio1b z vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn8 x3 ratio1 z vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* output
Np9 out z vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the counter's clock gate
Nn9 out z vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* wiring
Cw_ck ck vss {cwire}
Cw_cks cks vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_ratio0b ratio0b vss {cwire}
Cw_ratio1b ratio1b vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}
Cw_out out vss {cwire}
.ends divider
