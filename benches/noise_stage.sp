* Detector edge noise at one held instant
.include @HEADER@
.include @NETLIST@
.include @TDC@
.include @TRIM@
.include @HOLDS@
.include @CIRCUIT@

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* Check the held operating point
op
if abs(i(vsup)) > 0.1 | abs(v(vdd) - @VDD@) > 1e-3
  echo "error: false operating point"
  quit
end

* Current noise into the node and its capacitance
noise v(sense_@STAGE@) vnoise_in dec @PER_DECADE@ @FSTART@ @FSTOP@
setplot previous
let density = onoise_spectrum * onoise_spectrum
wrdata @DATA@ density
alter vhold_@STAGE@ acmag = 1
ac lin 1 1e9 1e9
let cap = abs(imag(i(vhold_@STAGE@))) / (2 * pi * 1e9)
echo "capacitance @STAGE@ $&cap"
echo "reached = 1"
.endc
.end
