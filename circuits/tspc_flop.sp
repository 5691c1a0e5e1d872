* TSPC flip-flop
.subckt tspc_flop clk d clrb qb vdd vss

* input latch, transparent while clk is high
Np1 n1 d vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ charges n1 within the clk-high half period
Nn1 n1 clk n1s vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ clocked device next to n1, so d cannot share charge onto it
Nn2 n1s d vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 $ matches the clocked device above it

* second stage, discharged while clk is high, evaluates on the falling edge
Np2 n2s clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ stacked pull-up must finish in a 77 ps half period at ss
Np3 n2 n1 n2s vdd pmos_lvt l=20n nfin=3 asej=0 adej={3*fin_area} psej=0 pdej={3*fin_perimeter}
Nn3 n2 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ discharge has the whole clk-high half

* output stage, drives qb while clk is low
Np4 qbs clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ stacked pull-up matches the single pull-down
Np5 qb n2 qbs vdd pmos_lvt l=20n nfin=3 asej=0 adej={3*fin_area} psej=0 pdej={3*fin_perimeter}
Nn4 qb n2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ single device, two fins match the stack

* clear to qb high
* Clear only with clk held high, where qb floats and nothing else drives it.
Np6 qb clrb vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ overrides a weak keeper only

* wiring
Cw_n1 n1 vss {cwire}
Cw_n1s n1s vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n2s n2s vss {cwire}
Cw_qbs qbs vss {cwire}
Cw_qb qb vss {cwire}
.ends tspc_flop
