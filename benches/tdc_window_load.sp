* Window load of the TDC
.subckt tdc_window_load win vdd vss

* line head
* The first two head inverters of the TDC stand in for the whole line.
Nnh1 h1 win vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nph1 h1 win vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nnh2 h2 h1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nph2 h2 h1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* retiming flop
* Its clock sits at vss as between DCO edges, so win sees the input pair with the tail off.
Nnwb winb win vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npwb winb win vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Xretime vss win winb stop_q stop_qn vdd vss sense_amp_flop

Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_winb winb vss {cwire}
Cw_stop_q stop_q vss {cwire}
Cw_stop_qn stop_qn vss {cwire}
.ends tdc_window_load
