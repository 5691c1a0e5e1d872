# Loop deck crashed ngspice

The first transistor loop deck ended in a segmentation fault while ngspice parsed it, with no message.

Cause: the bridge vectors were built by text substitution, which left an empty name at the head of one
vector and listed the control's bits least significant first.

Fix: the deck generator builds each vector from explicit name lists, most significant bit first, and
prefixes names one at a time.
