* Ring DCO with band and fine banks
.subckt dco en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco_out dco_tdc dco_div vdd vss

* Enable stage, en low stops the ring with n1 high
Nn1a n1 n3 nand_mid vss nmos_lvt l=20n nfin=110 $ series pair near the inverters' pull-down
Nn1b nand_mid en vss vss nmos_lvt l=20n nfin=110
Np1a n1 n3 vdd vdd pmos_lvt l=20n nfin=70 $ as the inverters
Np1b n1 en vdd vdd pmos_lvt l=20n nfin=2 $ only holds n1 high while stopped

* Ring inverters
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=70 $ 6.9 GHz on band 0 at ss with about 90 fF a node
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=70
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=70
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=70

* Node n1 loads
Cfix1 n1 vss {30f*cfac} $ holds the fine LSB under 2 MHz at 6 GHz
* Band bit k is 3.6 fF behind 6 fins, times 2^k, for 127 steps of about 2%
* The 10 MOhm resistor gives an open bit's plate a DC path, without it the operating point fails
Nb1_0 n1 band0 sb1_0 vss nmos_lvt l=20n nfin=6
Cb1_0 sb1_0 vss {3.6f*cfac}
Rb1_0 sb1_0 vss {10meg*rfac}
Nb1_1 n1 band1 sb1_1 vss nmos_lvt l=20n nfin=12
Cb1_1 sb1_1 vss {7.2f*cfac}
Rb1_1 sb1_1 vss {10meg*rfac}
Nb1_2 n1 band2 sb1_2 vss nmos_lvt l=20n nfin=24
Cb1_2 sb1_2 vss {14.4f*cfac}
Rb1_2 sb1_2 vss {10meg*rfac}
Nb1_3 n1 band3 sb1_3 vss nmos_lvt l=20n nfin=48
Cb1_3 sb1_3 vss {28.8f*cfac}
Rb1_3 sb1_3 vss {10meg*rfac}
Nb1_4 n1 band4 sb1_4 vss nmos_lvt l=20n nfin=96
Cb1_4 sb1_4 vss {57.6f*cfac}
Rb1_4 sb1_4 vss {10meg*rfac}
Nb1_5 n1 band5 sb1_5 vss nmos_lvt l=20n nfin=192
Cb1_5 sb1_5 vss {115.2f*cfac}
Rb1_5 sb1_5 vss {10meg*rfac}
Nb1_6 n1 band6 sb1_6 vss nmos_lvt l=20n nfin=384
Cb1_6 sb1_6 vss {230.4f*cfac}
Rb1_6 sb1_6 vss {10meg*rfac}
* Fine bit k is a varactor of 2^k fins, a set bit lifts its source and drain to vdd and removes the channel charge
Nf1_0 fine0 n1 fine0 vss nmos_lvt l=20n nfin=1
Nf1_1 fine1 n1 fine1 vss nmos_lvt l=20n nfin=2
Nf1_2 fine2 n1 fine2 vss nmos_lvt l=20n nfin=4
Nf1_3 fine3 n1 fine3 vss nmos_lvt l=20n nfin=8
Nf1_4 fine4 n1 fine4 vss nmos_lvt l=20n nfin=16
Nf1_5 fine5 n1 fine5 vss nmos_lvt l=20n nfin=32
Nf1_6 fine6 n1 fine6 vss nmos_lvt l=20n nfin=64
Nf1_7 fine7 n1 fine7 vss nmos_lvt l=20n nfin=128
Nf1_8 fine8 n1 fine8 vss nmos_lvt l=20n nfin=256
Nf1_9 fine9 n1 fine9 vss nmos_lvt l=20n nfin=512

* Node n2 loads
Cfix2 n2 vss {30f*cfac}
* Band bit k is 3.6 fF behind 6 fins, times 2^k, for 127 steps of about 2%
* The 10 MOhm resistor gives an open bit's plate a DC path, without it the operating point fails
Nb2_0 n2 band0 sb2_0 vss nmos_lvt l=20n nfin=6
Cb2_0 sb2_0 vss {3.6f*cfac}
Rb2_0 sb2_0 vss {10meg*rfac}
Nb2_1 n2 band1 sb2_1 vss nmos_lvt l=20n nfin=12
Cb2_1 sb2_1 vss {7.2f*cfac}
Rb2_1 sb2_1 vss {10meg*rfac}
Nb2_2 n2 band2 sb2_2 vss nmos_lvt l=20n nfin=24
Cb2_2 sb2_2 vss {14.4f*cfac}
Rb2_2 sb2_2 vss {10meg*rfac}
Nb2_3 n2 band3 sb2_3 vss nmos_lvt l=20n nfin=48
Cb2_3 sb2_3 vss {28.8f*cfac}
Rb2_3 sb2_3 vss {10meg*rfac}
Nb2_4 n2 band4 sb2_4 vss nmos_lvt l=20n nfin=96
Cb2_4 sb2_4 vss {57.6f*cfac}
Rb2_4 sb2_4 vss {10meg*rfac}
Nb2_5 n2 band5 sb2_5 vss nmos_lvt l=20n nfin=192
Cb2_5 sb2_5 vss {115.2f*cfac}
Rb2_5 sb2_5 vss {10meg*rfac}
Nb2_6 n2 band6 sb2_6 vss nmos_lvt l=20n nfin=384
Cb2_6 sb2_6 vss {230.4f*cfac}
Rb2_6 sb2_6 vss {10meg*rfac}
* Fine bit k is a varactor of 2^k fins, a set bit lifts its source and drain to vdd and removes the channel charge
Nf2_0 fine0 n2 fine0 vss nmos_lvt l=20n nfin=1
Nf2_1 fine1 n2 fine1 vss nmos_lvt l=20n nfin=2
Nf2_2 fine2 n2 fine2 vss nmos_lvt l=20n nfin=4
Nf2_3 fine3 n2 fine3 vss nmos_lvt l=20n nfin=8
Nf2_4 fine4 n2 fine4 vss nmos_lvt l=20n nfin=16
Nf2_5 fine5 n2 fine5 vss nmos_lvt l=20n nfin=32
Nf2_6 fine6 n2 fine6 vss nmos_lvt l=20n nfin=64
Nf2_7 fine7 n2 fine7 vss nmos_lvt l=20n nfin=128
Nf2_8 fine8 n2 fine8 vss nmos_lvt l=20n nfin=256
Nf2_9 fine9 n2 fine9 vss nmos_lvt l=20n nfin=512

* Node n3 loads
Cfix3 n3 vss {30f*cfac}
* Band bit k is 3.6 fF behind 6 fins, times 2^k, for 127 steps of about 2%
* The 10 MOhm resistor gives an open bit's plate a DC path, without it the operating point fails
Nb3_0 n3 band0 sb3_0 vss nmos_lvt l=20n nfin=6
Cb3_0 sb3_0 vss {3.6f*cfac}
Rb3_0 sb3_0 vss {10meg*rfac}
Nb3_1 n3 band1 sb3_1 vss nmos_lvt l=20n nfin=12
Cb3_1 sb3_1 vss {7.2f*cfac}
Rb3_1 sb3_1 vss {10meg*rfac}
Nb3_2 n3 band2 sb3_2 vss nmos_lvt l=20n nfin=24
Cb3_2 sb3_2 vss {14.4f*cfac}
Rb3_2 sb3_2 vss {10meg*rfac}
Nb3_3 n3 band3 sb3_3 vss nmos_lvt l=20n nfin=48
Cb3_3 sb3_3 vss {28.8f*cfac}
Rb3_3 sb3_3 vss {10meg*rfac}
Nb3_4 n3 band4 sb3_4 vss nmos_lvt l=20n nfin=96
Cb3_4 sb3_4 vss {57.6f*cfac}
Rb3_4 sb3_4 vss {10meg*rfac}
Nb3_5 n3 band5 sb3_5 vss nmos_lvt l=20n nfin=192
Cb3_5 sb3_5 vss {115.2f*cfac}
Rb3_5 sb3_5 vss {10meg*rfac}
Nb3_6 n3 band6 sb3_6 vss nmos_lvt l=20n nfin=384
Cb3_6 sb3_6 vss {230.4f*cfac}
Rb3_6 sb3_6 vss {10meg*rfac}
* Fine bit k is a varactor of 2^k fins, a set bit lifts its source and drain to vdd and removes the channel charge
Nf3_0 fine0 n3 fine0 vss nmos_lvt l=20n nfin=1
Nf3_1 fine1 n3 fine1 vss nmos_lvt l=20n nfin=2
Nf3_2 fine2 n3 fine2 vss nmos_lvt l=20n nfin=4
Nf3_3 fine3 n3 fine3 vss nmos_lvt l=20n nfin=8
Nf3_4 fine4 n3 fine4 vss nmos_lvt l=20n nfin=16
Nf3_5 fine5 n3 fine5 vss nmos_lvt l=20n nfin=32
Nf3_6 fine6 n3 fine6 vss nmos_lvt l=20n nfin=64
Nf3_7 fine7 n3 fine7 vss nmos_lvt l=20n nfin=128
Nf3_8 fine8 n3 fine8 vss nmos_lvt l=20n nfin=256
Nf3_9 fine9 n3 fine9 vss nmos_lvt l=20n nfin=512

* Tap from n1 shared by dco_out and dco_tdc
Nta n_tap n1 vss vss nmos_lvt l=20n nfin=4
Npta n_tap n1 vdd vdd pmos_lvt l=20n nfin=4

* Output tap into the output buffer
Nto dco_out n_tap vss vss nmos_lvt l=20n nfin=6
Npto dco_out n_tap vdd vdd pmos_lvt l=20n nfin=6

* TDC tap for 3 fF of flop clock and route
Ntt dco_tdc n_tap vss vss nmos_lvt l=20n nfin=8
Nptt dco_tdc n_tap vdd vdd pmos_lvt l=20n nfin=8

* Divider tap from n2
Ntd dco_div n2 vss vss nmos_lvt l=20n nfin=3
Nptd dco_div n2 vdd vdd pmos_lvt l=20n nfin=3

* Wire load
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_nand_mid nand_mid vss {cwire}
Cw_n_tap n_tap vss {cwire}
Cw_dco_out dco_out vss {cwire}
Cw_dco_tdc dco_tdc vss {cwire}
Cw_dco_div dco_div vss {cwire}
Cw_sb1_0 sb1_0 vss {cwire}
Cw_sb1_1 sb1_1 vss {cwire}
Cw_sb1_2 sb1_2 vss {cwire}
Cw_sb1_3 sb1_3 vss {cwire}
Cw_sb1_4 sb1_4 vss {cwire}
Cw_sb1_5 sb1_5 vss {cwire}
Cw_sb1_6 sb1_6 vss {cwire}
Cw_sb2_0 sb2_0 vss {cwire}
Cw_sb2_1 sb2_1 vss {cwire}
Cw_sb2_2 sb2_2 vss {cwire}
Cw_sb2_3 sb2_3 vss {cwire}
Cw_sb2_4 sb2_4 vss {cwire}
Cw_sb2_5 sb2_5 vss {cwire}
Cw_sb2_6 sb2_6 vss {cwire}
Cw_sb3_0 sb3_0 vss {cwire}
Cw_sb3_1 sb3_1 vss {cwire}
Cw_sb3_2 sb3_2 vss {cwire}
Cw_sb3_3 sb3_3 vss {cwire}
Cw_sb3_4 sb3_4 vss {cwire}
Cw_sb3_5 sb3_5 vss {cwire}
Cw_sb3_6 sb3_6 vss {cwire}
.ends dco
