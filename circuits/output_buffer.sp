* Clock output buffer
.subckt output_buffer in out vdd vss

* Taper of about 3.3 a stage, pmos 1.25 times the nmos for equal edges
Nn1 s1 in vss vss nmos_lvt l=20n nfin=6 $ small input, the DCO tap drives it
Np1 s1 in vdd vdd pmos_lvt l=20n nfin=8
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=24
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=30
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=80
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=100
Nn4 out s3 vss vss nmos_lvt l=20n nfin=256 $ 23 ps far-end edge into the 200 fF spine at ss
Np4 out s3 vdd vdd pmos_lvt l=20n nfin=320

Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_out out vss {cwire}
.ends output_buffer
