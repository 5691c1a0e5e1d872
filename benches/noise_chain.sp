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
foreach stage @STAGES@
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
