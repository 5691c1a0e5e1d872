* Clock output buffer
.subckt output_buffer in out vdd vss

* Taper of about 3.3 a stage, pmos 1.25 times the nmos for equal edges
Nn1 s1 in vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ small input, the DCO tap drives it
Np1 s1 in vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter}
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter}
Nn4 out s3 vss vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ 23 ps far-end edge into the 200 fF spine at ss
Np4 out s3 vdd vdd pmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}

Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_out out vss {cwire}
.ends output_buffer
