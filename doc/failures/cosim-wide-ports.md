# Co-simulation ports wider than 32 bits

The first control harness had one 66-bit input vector and one 36-bit output vector. Under ngspice's
Icarus connector an input on bit 65 arrived as bit 1, and every output read 0.

Cause: the connector carries at most 32 bits a port.

Fix: the harness splits each vector into ports of at most 32 bits, and the deck lists the nodes most
significant bit first in port declaration order. The bit map is unchanged.

The Verilator harness keeps ports of at most 32 bits, because vlnggen's shim sets input bits with an
int shift. vlnggen orders the ports by C type, so the deck follows the inputs.h and outputs.h that it
writes, and the harness build checks both the port order and the deck's node counts.
