# Line deck's closing edge in the next window

The deck that times the line at each select first opened its four windows 2.2 ns apart, 1.6 ns open
and 0.6 ns closed. At ss with doubled wires and select 3 the closing edge takes about 1.4 ns to run
down the 52 stages, so it was still in the line when the next window opened, and the script took its
edges for the opening's. It read 3.9 ps at select 1 and 0.1 ps at select 3 at tt, and stopped on its
own check that a heavier select slows the line.

Fix: the windows are 1.0 ns open and 1.6 ns closed, τ is taken from n4 to n28 on the falling edges
that only an opening gives, and the select changes 300 ps before each opening, after the closing edge
has left the line.
