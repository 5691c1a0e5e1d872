# Background alignment hunting with the heavier line at ff

With the line select, ff runs its TDC on select 3, at τ = 9.0 ps against 7.5 ps on the fixed line.
The model bench's noiseless run at N = 24 then read an alignment tone of −39.7 dBc at 2.7 kHz,
against −40 dBc (model bench at ff on commit f2d0347). A trace of TARGET in the same run showed the
loop converged, and the alignment stepping q* from 193 to 192 after 56,800 cycles and back to 193
after 93,200: its counts drift across the dead band and back over tens of thousands of cycles, and
each step of a sixteenth of a code moves the output by 0.56 ps, so the record held a square wave of
about 0.6 ps.

Fix: the alignment reverses its last move only after eight windows in a row past the dead band on
the other side, against four for a move in the same direction, so drift in one direction is still
tracked at a sixteenth every four windows. The same noiseless run stepped q* from 194 to 192 while
it converged and then held it, and read −45.3 dBc. The model bench at ff on commit 6b30d91, with the
four-fin dither gates as well, reads −53.6 dBc. The control test checks that four and seven late
windows after an upward move leave TARGET alone, that eight move it down, and that four more move it
down again.
