* Detector chain edges
.include @HEADER@
.include @NETLIST@
.include @TDC@
.include @TRIM@
.include @HOLDS@
.include @CIRCUIT@
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran @STEP@ @STOP@ 0 @STEP@ uic
let tend = time[length(time) - 1]
if tend < @STOP@ * 0.9999
  echo "error: transient stopped early"
  quit
end

* Look for each edge after the previous stage's edge has started
* Line nodes still ripple from the supply ramp after the reference edge, and
* the last ones cross mid-supply before the window edge reaches them.
let from = @REF_AT@
foreach stage xbuf_mid ref_clk xap_a1 xap_a2 xap_a3 xap_a4 xap_a5 xap_a6 xap_a7 xap_a8 xap_a9 xap_a10 xap_a11 xap_a12 xap_a13 xap_a14 xap_a15 xap_a16 xap_a17 win xtdc_h1 xtdc_h2 xtdc_h3 xtdc_h4 xtdc_n0 xtdc_n1 xtdc_n2 xtdc_n25 xtdc_n26 xtdc_n51 xtdc_n52
  let crossing = -1
  let early = -1
  let late = -1
  meas tran crossing when v(probe_$stage)=@MID@ cross=1 td=$&from
  meas tran early when v(probe_$stage)=@LOW@ cross=1 td=$&from
  meas tran late when v(probe_$stage)=@HIGH@ cross=1 td=$&from
  if crossing < 0 | early < 0 | late < 0
    echo "error: no edge at $stage"
    quit
  end
  let rate = abs(@HIGH@ - @LOW@) / abs(late - early)
  echo "edge $stage $&crossing $&rate"
  if early < late
    let from = early
  else
    let from = late
  end
end

* Every node voltage, for the holds and start points of the noise runs
unlet tend from crossing early late rate
wrdata @DATA@ all
echo "reached = 1"
.endc
.end
