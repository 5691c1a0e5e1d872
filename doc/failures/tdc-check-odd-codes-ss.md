# Two transfer check windows read one code high at ss

After the retiming flop took winb as its second input and the sign latches were added, the tdc bench at
ss reads codes 19 and 47 in the check windows aimed at the middle of codes 18 and 46. The other two
windows, and every window at tt and ff, read their predicted code. The check deck of the earlier
circuit, run from the same header at ss, read all four as predicted.

Codes 18 and 46 are the narrow codes of the even and odd pairs, about 5 ps wide at ss against 30 ps for
their neighbours, so a check aimed at their middle has 2.5 ps of margin. The stop offset in the check
windows (55.4 to 55.5 ps) is within 0.2 ps of the line run's (55.3 ps), and the miss is the same with
the DCO pulses 100 ps high, so neither the stop timing nor the pulse width explains it.

Cause and fix are open. The next step is to replay latches 18 and 46 against the check run's own stop
waveform, which would show whether the replayed latch aperture or the line crossings differ from the
real TDC by more than 2.5 ps.
