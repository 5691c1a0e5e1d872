* Ring DCO with band and fine banks
.subckt dco en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco_out dco_tdc dco_div vdd vss

* Enable stage, en low stops the ring with n1 high
Nn1a n1 n3 nand_mid vss nmos_lvt l=20n nfin=110 asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter} $ series pair near the inverters' pull-down
Nn1b nand_mid en vss vss nmos_lvt l=20n nfin=110 asej={110*fin_area} adej=0 psej={110*fin_perimeter} pdej=0
Np1a n1 n3 vdd vdd pmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter} $ as the inverters
Np1b n1 en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ only holds n1 high while stopped

* Ring inverters
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter} $ 8.45 GHz on band 0 at fine 768 at ss 105 C, with no fixed capacitor
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter}
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter}
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter}

* Band code drivers
* The first inverter's output turns on the plate pull-downs of an open bit, the
* second closes the bit's switches. Speed does not matter here, because the band
* moves only between counts.
Nbi0 band_inv0 band0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npbi0 band_inv0 band0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nbd0 band_drive0 band_inv0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npbd0 band_drive0 band_inv0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nbi1 band_inv1 band1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npbi1 band_inv1 band1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nbd1 band_drive1 band_inv1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npbd1 band_drive1 band_inv1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nbi2 band_inv2 band2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npbi2 band_inv2 band2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nbd2 band_drive2 band_inv2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npbd2 band_drive2 band_inv2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nbi3 band_inv3 band3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npbi3 band_inv3 band3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nbd3 band_drive3 band_inv3 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Npbd3 band_drive3 band_inv3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbi4 band_inv4 band4 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npbi4 band_inv4 band4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nbd4 band_drive4 band_inv4 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Npbd4 band_drive4 band_inv4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nbi5 band_inv5 band5 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Npbi5 band_inv5 band5 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbd5 band_drive5 band_inv5 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Npbd5 band_drive5 band_inv5 vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nbi6 band_inv6 band6 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ a quarter of the second stage
Npbi6 band_inv6 band6 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nbd6 band_drive6 band_inv6 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ a fin per 12 fins of switch gate
Npbd6 band_drive6 band_inv6 vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}

* Fine code drivers
* Every output stage has one nmos fin per 6 fins of varactor, so each net
* ripples by the same share (under 10 mV at ss) and the binary weights hold
* across the 511/512 carry. Bits 0 to 3 sit at the one-fin floor.
* While the bits swing, the bank holds less charge than at either code and the
* ring runs fast. A half-size output pmos makes the rising outputs, which remove
* load, lag the falling ones, and the lag cancels most of that phase step.
Nfi0 fine_inv0 fine0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npfi0 fine_inv0 fine0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfd0 fine_drive0 fine_inv0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npfd0 fine_drive0 fine_inv0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfi1 fine_inv1 fine1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npfi1 fine_inv1 fine1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfd1 fine_drive1 fine_inv1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npfd1 fine_drive1 fine_inv1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfi2 fine_inv2 fine2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npfi2 fine_inv2 fine2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfd2 fine_drive2 fine_inv2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npfd2 fine_drive2 fine_inv2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfi3 fine_inv3 fine3 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Npfi3 fine_inv3 fine3 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nfd3 fine_drive3 fine_inv3 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npfd3 fine_drive3 fine_inv3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfi4 fine_inv4 fine4 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npfi4 fine_inv4 fine4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfd4 fine_drive4 fine_inv4 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Npfd4 fine_drive4 fine_inv4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nfi5 fine_inv5 fine5 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npfi5 fine_inv5 fine5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nfd5 fine_drive5 fine_inv5 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Npfd5 fine_drive5 fine_inv5 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nfi6 fine_inv6 fine6 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Npfi6 fine_inv6 fine6 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nfd6 fine_drive6 fine_inv6 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Npfd6 fine_drive6 fine_inv6 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nfi7 fine_inv7 fine7 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Npfi7 fine_inv7 fine7 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nfd7 fine_drive7 fine_inv7 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Npfd7 fine_drive7 fine_inv7 vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nfi8 fine_inv8 fine8 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Npfi8 fine_inv8 fine8 vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nfd8 fine_drive8 fine_inv8 vss vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Npfd8 fine_drive8 fine_inv8 vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Nfi9 fine_inv9 fine9 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ a quarter of the output stage, so the bits switch together
Npfi9 fine_inv9 fine9 vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Nfd9 fine_drive9 fine_inv9 vss vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ 1536 fins of varactor over 6
Npfd9 fine_drive9 fine_inv9 vdd vdd pmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ half the nmos

* Node n1 loads
* No fixed capacitor: the junctions of the band switches, inverters and enable NAND pad the
* node instead, see the failure note on the band bank's junctions
* Band bit k is 4.0 fF behind 4 fins, times 2^k. An open switch loads the node with its
* junction, so the switch is small; with fewer fins its resistance damps the ring and it
* stops at mid-rail on some codes (3 fins per 4.4 fF stopped at ss on band 25, fine 1023)
* An open bit's plate is held at vss, so it has its level from the start
Nb1_0 n1 band_drive0 sb1_0 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Cb1_0 sb1_0 vss {4f*cfac}
Nbg1_0 sb1_0 band_inv0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb1_1 n1 band_drive1 sb1_1 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Cb1_1 sb1_1 vss {8f*cfac}
Nbg1_1 sb1_1 band_inv1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb1_2 n1 band_drive2 sb1_2 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Cb1_2 sb1_2 vss {16f*cfac}
Nbg1_2 sb1_2 band_inv2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb1_3 n1 band_drive3 sb1_3 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Cb1_3 sb1_3 vss {32f*cfac}
Nbg1_3 sb1_3 band_inv3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nb1_4 n1 band_drive4 sb1_4 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Cb1_4 sb1_4 vss {64f*cfac}
Nbg1_4 sb1_4 band_inv4 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Nb1_5 n1 band_drive5 sb1_5 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Cb1_5 sb1_5 vss {128f*cfac}
Nbg1_5 sb1_5 band_inv5 vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej=0 psej={5*fin_perimeter} pdej=0
Nb1_6 n1 band_drive6 sb1_6 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter}
Cb1_6 sb1_6 vss {256f*cfac}
Nbg1_6 sb1_6 band_inv6 vss vss nmos_lvt l=20n nfin=9 asej={9*fin_area} adej=0 psej={9*fin_perimeter} pdej=0 $ 0.26 ns time constant on the 307 fF plate at ss
* Fine bit k is a varactor of 2^k fins, a set bit lifts its source and drain to vdd and removes the channel charge
Nf1_0 fine_drive0 n1 fine_drive0 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nf1_1 fine_drive1 n1 fine_drive1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nf1_2 fine_drive2 n1 fine_drive2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nf1_3 fine_drive3 n1 fine_drive3 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nf1_4 fine_drive4 n1 fine_drive4 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nf1_5 fine_drive5 n1 fine_drive5 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nf1_6 fine_drive6 n1 fine_drive6 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Nf1_7 fine_drive7 n1 fine_drive7 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Nf1_8 fine_drive8 n1 fine_drive8 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter}
Nf1_9 fine_drive9 n1 fine_drive9 vss nmos_lvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter}

* Node n2 loads
* Band bit k is 4.0 fF behind 4 fins, times 2^k. An open switch loads the node with its
* junction, so the switch is small; with fewer fins its resistance damps the ring and it
* stops at mid-rail on some codes (3 fins per 4.4 fF stopped at ss on band 25, fine 1023)
* An open bit's plate is held at vss, so it has its level from the start
Nb2_0 n2 band_drive0 sb2_0 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Cb2_0 sb2_0 vss {4f*cfac}
Nbg2_0 sb2_0 band_inv0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb2_1 n2 band_drive1 sb2_1 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Cb2_1 sb2_1 vss {8f*cfac}
Nbg2_1 sb2_1 band_inv1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb2_2 n2 band_drive2 sb2_2 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Cb2_2 sb2_2 vss {16f*cfac}
Nbg2_2 sb2_2 band_inv2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb2_3 n2 band_drive3 sb2_3 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Cb2_3 sb2_3 vss {32f*cfac}
Nbg2_3 sb2_3 band_inv3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nb2_4 n2 band_drive4 sb2_4 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Cb2_4 sb2_4 vss {64f*cfac}
Nbg2_4 sb2_4 band_inv4 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Nb2_5 n2 band_drive5 sb2_5 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Cb2_5 sb2_5 vss {128f*cfac}
Nbg2_5 sb2_5 band_inv5 vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej=0 psej={5*fin_perimeter} pdej=0
Nb2_6 n2 band_drive6 sb2_6 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter}
Cb2_6 sb2_6 vss {256f*cfac}
Nbg2_6 sb2_6 band_inv6 vss vss nmos_lvt l=20n nfin=9 asej={9*fin_area} adej=0 psej={9*fin_perimeter} pdej=0 $ 0.26 ns time constant on the 307 fF plate at ss
* Fine bit k is a varactor of 2^k fins, a set bit lifts its source and drain to vdd and removes the channel charge
Nf2_0 fine_drive0 n2 fine_drive0 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nf2_1 fine_drive1 n2 fine_drive1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nf2_2 fine_drive2 n2 fine_drive2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nf2_3 fine_drive3 n2 fine_drive3 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nf2_4 fine_drive4 n2 fine_drive4 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nf2_5 fine_drive5 n2 fine_drive5 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nf2_6 fine_drive6 n2 fine_drive6 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Nf2_7 fine_drive7 n2 fine_drive7 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Nf2_8 fine_drive8 n2 fine_drive8 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter}
Nf2_9 fine_drive9 n2 fine_drive9 vss nmos_lvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter}

* Node n3 loads
* Band bit k is 4.0 fF behind 4 fins, times 2^k. An open switch loads the node with its
* junction, so the switch is small; with fewer fins its resistance damps the ring and it
* stops at mid-rail on some codes (3 fins per 4.4 fF stopped at ss on band 25, fine 1023)
* An open bit's plate is held at vss, so it has its level from the start
Nb3_0 n3 band_drive0 sb3_0 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Cb3_0 sb3_0 vss {4f*cfac}
Nbg3_0 sb3_0 band_inv0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb3_1 n3 band_drive1 sb3_1 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Cb3_1 sb3_1 vss {8f*cfac}
Nbg3_1 sb3_1 band_inv1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb3_2 n3 band_drive2 sb3_2 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Cb3_2 sb3_2 vss {16f*cfac}
Nbg3_2 sb3_2 band_inv2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej=0 psej={fin_perimeter} pdej=0
Nb3_3 n3 band_drive3 sb3_3 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Cb3_3 sb3_3 vss {32f*cfac}
Nbg3_3 sb3_3 band_inv3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nb3_4 n3 band_drive4 sb3_4 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Cb3_4 sb3_4 vss {64f*cfac}
Nbg3_4 sb3_4 band_inv4 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Nb3_5 n3 band_drive5 sb3_5 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Cb3_5 sb3_5 vss {128f*cfac}
Nbg3_5 sb3_5 band_inv5 vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej=0 psej={5*fin_perimeter} pdej=0
Nb3_6 n3 band_drive6 sb3_6 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter}
Cb3_6 sb3_6 vss {256f*cfac}
Nbg3_6 sb3_6 band_inv6 vss vss nmos_lvt l=20n nfin=9 asej={9*fin_area} adej=0 psej={9*fin_perimeter} pdej=0 $ 0.26 ns time constant on the 307 fF plate at ss
* Fine bit k is a varactor of 2^k fins, a set bit lifts its source and drain to vdd and removes the channel charge
Nf3_0 fine_drive0 n3 fine_drive0 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nf3_1 fine_drive1 n3 fine_drive1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nf3_2 fine_drive2 n3 fine_drive2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nf3_3 fine_drive3 n3 fine_drive3 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nf3_4 fine_drive4 n3 fine_drive4 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nf3_5 fine_drive5 n3 fine_drive5 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nf3_6 fine_drive6 n3 fine_drive6 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Nf3_7 fine_drive7 n3 fine_drive7 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Nf3_8 fine_drive8 n3 fine_drive8 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter}
Nf3_9 fine_drive9 n3 fine_drive9 vss nmos_lvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter}

* Tap from n1 shared by dco_out and dco_tdc
Nta n_tap n1 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npta n_tap n1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* Output tap into the output buffer
Nto dco_out n_tap vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Npto dco_out n_tap vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}

* TDC tap for 3 fF of flop clock and route
Ntt dco_tdc n_tap vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nptt dco_tdc n_tap vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* Divider tap from n2
Ntd dco_div n2 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nptd dco_div n2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}

* Wire load
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_nand_mid nand_mid vss {cwire}
Cw_n_tap n_tap vss {cwire}
Cw_dco_out dco_out vss {cwire}
Cw_dco_tdc dco_tdc vss {cwire}
Cw_dco_div dco_div vss {cwire}
Cw_band_inv0 band_inv0 vss {cwire}
Cw_band_drive0 band_drive0 vss {cwire}
Cw_band_inv1 band_inv1 vss {cwire}
Cw_band_drive1 band_drive1 vss {cwire}
Cw_band_inv2 band_inv2 vss {cwire}
Cw_band_drive2 band_drive2 vss {cwire}
Cw_band_inv3 band_inv3 vss {cwire}
Cw_band_drive3 band_drive3 vss {cwire}
Cw_band_inv4 band_inv4 vss {cwire}
Cw_band_drive4 band_drive4 vss {cwire}
Cw_band_inv5 band_inv5 vss {cwire}
Cw_band_drive5 band_drive5 vss {cwire}
Cw_band_inv6 band_inv6 vss {cwire}
Cw_band_drive6 band_drive6 vss {cwire}
Cw_fine_inv0 fine_inv0 vss {cwire}
Cw_fine_drive0 fine_drive0 vss {cwire}
Cw_fine_inv1 fine_inv1 vss {cwire}
Cw_fine_drive1 fine_drive1 vss {cwire}
Cw_fine_inv2 fine_inv2 vss {cwire}
Cw_fine_drive2 fine_drive2 vss {cwire}
Cw_fine_inv3 fine_inv3 vss {cwire}
Cw_fine_drive3 fine_drive3 vss {cwire}
Cw_fine_inv4 fine_inv4 vss {cwire}
Cw_fine_drive4 fine_drive4 vss {cwire}
Cw_fine_inv5 fine_inv5 vss {cwire}
Cw_fine_drive5 fine_drive5 vss {cwire}
Cw_fine_inv6 fine_inv6 vss {cwire}
Cw_fine_drive6 fine_drive6 vss {cwire}
Cw_fine_inv7 fine_inv7 vss {cwire}
Cw_fine_drive7 fine_drive7 vss {cwire}
Cw_fine_inv8 fine_inv8 vss {cwire}
Cw_fine_drive8 fine_drive8 vss {cwire}
Cw_fine_inv9 fine_inv9 vss {cwire}
Cw_fine_drive9 fine_drive9 vss {cwire}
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
