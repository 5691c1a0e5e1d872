* Prescaler at 6.5 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/divider.sp
.include @ROOT@/circuits/counter.sp
.options method=trap chgtol=1e-16 trtol=1

* supply, ratio and enable
Vdd vdd 0 {vdd}
Vratio0 ratio0 0 {@RATIO0@*vdd}
Vratio1 ratio1 0 {@RATIO1@*vdd}
Ven en_source 0 pwl(0 0 600p 0 625p {vdd})
Ren en_source en 100

* DCO tap at 6.5 GHz
Vin in_source 0 pulse(0 {vdd} 100p 25p 25p {0.5/6.5g-25p} {1/6.5g})
Rin in_source in 100

* prescaler loaded by the gated counter
Xdivider in en ratio0 ratio1 out vdd 0 divider
Xcounter out 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd 0 counter
.tran 1p 5n 0 2p
.control
run

* keep the output for its edges
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(out) v(in)

* mark a run that reached its stop time
let reached_time = time[length(time) - 1]
if reached_time >= 5e-9 * 0.999999
  echo "reached = 1"
end
.endc
.end
