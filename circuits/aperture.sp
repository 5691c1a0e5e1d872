* Trimmed aperture delay
.subckt aperture ref_clk trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 load0 load1 win ctl_clk vdd vss

* control clock
Nnc ctl_clk ref_clk vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: drives the 5 fF control clock tree
Npc ctl_clk ref_clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* delay chain
Nn1 a1 ref_clk vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: half a line stage's drive, so a dither unit loads a1 like a line node
Np1 a1 ref_clk vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ 40 nm: a slow rise on the odd nodes holds win open past ctl_clk
Nn2 a2 a1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np2 a2 a1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn3 a3 a2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np3 a3 a2 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn4 a4 a3 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np4 a4 a3 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn5 a5 a4 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np5 a5 a4 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn6 a6 a5 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np6 a6 a5 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn7 a7 a6 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np7 a7 a6 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn8 a8 a7 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np8 a8 a7 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn9 a9 a8 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np9 a9 a8 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn10 a10 a9 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np10 a10 a9 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn11 a11 a10 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np11 a11 a10 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn12 a12 a11 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np12 a12 a11 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn13 a13 a12 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np13 a13 a12 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn14 a14 a13 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np14 a14 a13 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn15 a15 a14 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np15 a15 a14 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn16 a16 a15 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np16 a16 a15 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn17 a17 a16 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Np17 a17 a16 vdd vdd pmos_lvt l=40n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nn18 win a17 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: drives the line head and the retiming flop
Np18 win a17 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* trim drivers on the detector supply
* A set bit lifts its drive net, which the rising nodes hold low between windows through the
* inverted capacitors. Each drive net therefore settles through a resistor into a capacitor
* of 1 fF per fin of trim capacitor, on a 150 ps time constant, so the coupled nodes stay
* well below the next stage's threshold, and a node's edge moves its drive net by only
* a few percent of the swing. Each output stage has one fin per 12 fins of trim capacitor.
Ntin0 trim_inv0 trim0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ 1 fin: a small gate input for the control
Ntip0 trim_inv0 trim0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntdn0 trim_out0 trim_inv0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: 21 fins of trim capacitor
Ntdp0 trim_out0 trim_inv0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Rts0 trim_out0 trim_drive0 {7143*rfac} $ 150 ps into the bit's capacitor
Cts0 trim_drive0 vss {21f*cfac}
Ntin1 trim_inv1 trim1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntip1 trim_inv1 trim1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntdn1 trim_out1 trim_inv1 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: 42 fins of trim capacitor
Ntdp1 trim_out1 trim_inv1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Rts1 trim_out1 trim_drive1 {3571*rfac}
Cts1 trim_drive1 vss {42f*cfac}
Ntin2 trim_inv2 trim2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntip2 trim_inv2 trim2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntdn2 trim_out2 trim_inv2 vss vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: 84 fins of trim capacitor
Ntdp2 trim_out2 trim_inv2 vdd vdd pmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter}
Rts2 trim_out2 trim_drive2 {1786*rfac}
Cts2 trim_drive2 vss {84f*cfac}
Ntin3 trim_inv3 trim3 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntip3 trim_inv3 trim3 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntdn3 trim_out3 trim_inv3 vss vss nmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter} $ 14 fins: 168 fins of trim capacitor
Ntdp3 trim_out3 trim_inv3 vdd vdd pmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter}
Rts3 trim_out3 trim_drive3 {893*rfac}
Cts3 trim_drive3 vss {168f*cfac}
Ntin4 trim_inv4 trim4 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntip4 trim_inv4 trim4 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntdn4 trim_out4 trim_inv4 vss vss nmos_lvt l=20n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter} $ 28 fins: 336 fins of trim capacitor
Ntdp4 trim_out4 trim_inv4 vdd vdd pmos_lvt l=20n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter}
Rts4 trim_out4 trim_drive4 {446*rfac}
Cts4 trim_drive4 vss {336f*cfac}
Ntin5 trim_inv5 trim5 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntip5 trim_inv5 trim5 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Ntdn5 trim_out5 trim_inv5 vss vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_perimeter} pdej={56*fin_perimeter} $ 56 fins: 672 fins of trim capacitor
Ntdp5 trim_out5 trim_inv5 vdd vdd pmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_perimeter} pdej={56*fin_perimeter}
Rts5 trim_out5 trim_drive5 {223*rfac}
Cts5 trim_drive5 vss {672f*cfac}

* trim loads on the rising nodes
* Each load is a pmos capacitor with its gate on the node and its channel on a drive net, so its
* junctions sit on the driven net. A set bit lifts the channel to vdd, so the capacitor inverts
* through most of the rising edge.
* Bits 0 to 2 sit on a4. Bits 3, 4 and 5 are spread over the seven other rising nodes in
* the same 1:2:4 shares on each, so their ratios hold at every corner; with a node a bit,
* the nodes' weights differed by up to 12 % between ss and ff and the 31/32 carry fell
* back 9 ps at ss while it rose 16 ps at ff.
Nt4b2 trim_drive2 a4 trim_drive2 vdd pmos_lvt l=20n nfin=84 asej={84*fin_area} adej={84*fin_area} psej={84*fin_perimeter} pdej={84*fin_perimeter} $ 21 fins a unit: about 9 ps at tt
Nt4b1 trim_drive1 a4 trim_drive1 vdd pmos_lvt l=20n nfin=42 asej={42*fin_area} adej={42*fin_area} psej={42*fin_perimeter} pdej={42*fin_perimeter}
Nt4b0 trim_drive0 a4 trim_drive0 vdd pmos_lvt l=20n nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter}
Nt2b3 trim_drive3 a2 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ 24 fins on each of seven nodes: bit 3 is 168 fins, 8 units
Nt2b4 trim_drive4 a2 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt2b5 trim_drive5 a2 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nt6b3 trim_drive3 a6 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Nt6b4 trim_drive4 a6 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt6b5 trim_drive5 a6 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nt8b3 trim_drive3 a8 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Nt8b4 trim_drive4 a8 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt8b5 trim_drive5 a8 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nt10b3 trim_drive3 a10 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Nt10b4 trim_drive4 a10 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt10b5 trim_drive5 a10 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nt12b3 trim_drive3 a12 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Nt12b4 trim_drive4 a12 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt12b5 trim_drive5 a12 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nt14b3 trim_drive3 a14 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Nt14b4 trim_drive4 a14 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt14b5 trim_drive5 a14 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nt16b3 trim_drive3 a16 trim_drive3 vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Nt16b4 trim_drive4 a16 trim_drive4 vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nt16b5 trim_drive5 a16 trim_drive5 vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}


* dither loads
* A conducting unit adds a transmission gate and a designed capacitor to node a1, which falls
* on the sharp ref_clk edge. Each unit carries about a TDC line node's load, channel, {cfac}
* and wire in the same shares, behind half the line's drive resistance. The step then follows
* tau across the corners and the wire load, since each unit's own net carries a whole {cwire}.
Nd0i dither0_n dither0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nd0ip dither0_n dither0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nd0n a1 dither0 d0c vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: the unit's select loads sit behind this gate and their own, and 2 fins left the first step 12 % short of the others
Nd0p a1 dither0_n d0c vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nd1i dither1_n dither1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nd1ip dither1_n dither1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nd1n a1 dither1 d1c vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ bit 1 is two copies of bit 0, so the steps match
Nd1p a1 dither1_n d1c vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nd2n a1 dither1 d2c vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nd2p a1 dither1_n d2c vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Cd0 d0c vss {0.19f*cfac} $ 0.19 fF: with the gates, junctions and wire, half a TDC code a step
Cd1 d1c vss {0.19f*cfac}
Cd2 d2c vss {0.19f*cfac}

* line load select drivers
Nl0i load0_n load0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter} $ 1 fin: the control drives only this gate
Nl0ip load0_n load0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nl0b load0_p load0_n vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nl0bp load0_p load0_n vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nl1i load1_n load1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nl1ip load1_n load1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nl1b load1_p load1_n vss vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nl1bp load1_p load1_n vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}

* dither unit line loads
* Each unit switches the TDC line's own node loads, so delta follows tau at every select.
Nu0s0 d0c load0_p u0s0 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nu0s0p d0c load0_n u0s0 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Cu0s0 u0s0 vss {0.05f*cfac}
Nu0s1 d0c load1_p u0s1 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nu0s1p d0c load1_n u0s1 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Cu0s1 u0s1 vss {0.30f*cfac}
Nu1s0 d1c load0_p u1s0 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nu1s0p d1c load0_n u1s0 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Cu1s0 u1s0 vss {0.05f*cfac}
Nu1s1 d1c load1_p u1s1 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nu1s1p d1c load1_n u1s1 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Cu1s1 u1s1 vss {0.30f*cfac}
Nu2s0 d2c load0_p u2s0 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nu2s0p d2c load0_n u2s0 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Cu2s0 u2s0 vss {0.05f*cfac}
Nu2s1 d2c load1_p u2s1 vss nmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Nu2s1p d2c load1_n u2s1 vdd pmos_lvt l=20n nfin=1 asej={fin_area} adej={fin_area} psej={fin_perimeter} pdej={fin_perimeter}
Cu2s1 u2s1 vss {0.30f*cfac}

Cw_ctl_clk ctl_clk vss {cwire}
Cw_win win vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_a9 a9 vss {cwire}
Cw_a10 a10 vss {cwire}
Cw_a11 a11 vss {cwire}
Cw_a12 a12 vss {cwire}
Cw_a13 a13 vss {cwire}
Cw_a14 a14 vss {cwire}
Cw_a15 a15 vss {cwire}
Cw_a16 a16 vss {cwire}
Cw_a17 a17 vss {cwire}
Cw_dither0_n dither0_n vss {cwire}
Cw_dither1_n dither1_n vss {cwire}
Cw_d0c d0c vss {cwire}
Cw_d1c d1c vss {cwire}
Cw_d2c d2c vss {cwire}
Cw_trim_inv0 trim_inv0 vss {cwire}
Cw_trim_out0 trim_out0 vss {cwire}
Cw_trim_drive0 trim_drive0 vss {cwire}
Cw_trim_inv1 trim_inv1 vss {cwire}
Cw_trim_out1 trim_out1 vss {cwire}
Cw_trim_drive1 trim_drive1 vss {cwire}
Cw_trim_inv2 trim_inv2 vss {cwire}
Cw_trim_out2 trim_out2 vss {cwire}
Cw_trim_drive2 trim_drive2 vss {cwire}
Cw_trim_inv3 trim_inv3 vss {cwire}
Cw_trim_out3 trim_out3 vss {cwire}
Cw_trim_drive3 trim_drive3 vss {cwire}
Cw_trim_inv4 trim_inv4 vss {cwire}
Cw_trim_out4 trim_out4 vss {cwire}
Cw_trim_drive4 trim_drive4 vss {cwire}
Cw_trim_inv5 trim_inv5 vss {cwire}
Cw_trim_out5 trim_out5 vss {cwire}
Cw_trim_drive5 trim_drive5 vss {cwire}
Cw_load0_n load0_n vss {cwire}
Cw_load0_p load0_p vss {cwire}
Cw_load1_n load1_n vss {cwire}
Cw_load1_p load1_p vss {cwire}
Cw_u0s0 u0s0 vss {cwire}
Cw_u0s1 u0s1 vss {cwire}
Cw_u1s0 u1s0 vss {cwire}
Cw_u1s1 u1s1 vss {cwire}
Cw_u2s0 u2s0 vss {cwire}
Cw_u2s1 u2s1 vss {cwire}
.ends aperture
