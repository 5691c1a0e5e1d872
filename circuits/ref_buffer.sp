* Reference squaring buffer
.subckt ref_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sharpens the 30 ps input edge
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=6 $ 6 fins: aperture, ctl_clk driver and sign flop
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends ref_buffer
