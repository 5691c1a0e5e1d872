* FinFET junction geometry
* The kit's model card leaves its junction section empty, so every device carries its own
* areas and perimeters, and BSIM-CMG's own junction capacitances apply. One fin's source or
* drain is the fin between two gates: 7 nm wide (FIN.W.1) and 34 nm long, the 54 nm gate pitch
* less the 20 nm gate (GATE.S.1, GATE.W.1). The perimeter counts the two long sides only, because
* the gate edges have their own BSIM-CMG term. A device of n fins carries n times each figure on
* either side, and diffusion shared by two stacked devices is counted on one of them.
* junction_scale is 1 in the design. The dco bench sets it to 0.5 and 2 to show the margin.
.param junction_scale = 1
.param fin_area = {7n*34n*junction_scale}
.param fin_perimeter = {2*34n*junction_scale}
