* TSPC prescaler
.subckt divider in en ratio0 ratio1 out vdd vss

* gate the input, ck rests high while en is low
Np1 ck in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the DCO tap
Np2 ck en vdd vdd pmos_lvt l=20n nfin=2
Nn1 ck in cks vss nmos_lvt l=20n nfin=4 $ stacked pull-down drives ten fins of clock at 6.5 GHz
Nn2 cks en vss vss nmos_lvt l=20n nfin=4

* three toggle stages, each cleared to its rest state by en low
Xdiv2 ck x1 en x1 vdd vss tspc_flop
Xdiv4 x1 x2 en x2 vdd vss tspc_flop
Xdiv8 x2 x3 en x3 vdd vss tspc_flop

* ratio select
Np3 ratio0b ratio0 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum size
Nn3 ratio0b ratio0 vss vss nmos_lvt l=20n nfin=1
Np4 ratio1b ratio1 vdd vdd pmos_lvt l=20n nfin=1
Nn4 ratio1b ratio1 vss vss nmos_lvt l=20n nfin=1
Np5 x1 ratio0 y vdd pmos_lvt l=20n nfin=1 $ one fin keeps the load on the stage outputs small
Nn5 x1 ratio0b y vss nmos_lvt l=20n nfin=1
Np6 x2 ratio0b y vdd pmos_lvt l=20n nfin=1
Nn6 x2 ratio0 y vss nmos_lvt l=20n nfin=1
Np7 y ratio1 z vdd pmos_lvt l=20n nfin=1
Nn7 y ratio1b z vss nmos_lvt l=20n nfin=1
Np8 x3 ratio1b z vdd pmos_lvt l=20n nfin=1
Nn8 x3 ratio1 z vss nmos_lvt l=20n nfin=1

* output
Np9 out z vdd vdd pmos_lvt l=20n nfin=2 $ drives the counter's clock gate
Nn9 out z vss vss nmos_lvt l=20n nfin=2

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
