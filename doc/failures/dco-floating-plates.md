# DCO operating point failed with the band bank

The first DCO deck's operating point failed with a singular matrix.

Cause: an open band switch leaves its capacitor plate with no DC path.

Fix: each plate has 10 MΩ to vss, written with rfac like every designed resistor.
