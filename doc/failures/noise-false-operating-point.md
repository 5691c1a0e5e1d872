# Noise bench settled on a false operating point

The first noise deck held the three ring nodes at points of the cycle and ran an operating point at each. At one point the ring node current came out near 10^16 A, and its noise density was flat at 1.3e-13 A²/Hz, which put the phase noise near -18 dBc/Hz. ngspice gave no error, because Newton's method had converged.

Cause: started directly from the previous point's solution, Newton landed on a false solution of the FinFET models with the node held between the rails.

Fix: the ring deck sets `.options noopiter`, so every operating point goes through gmin stepping, and each noise deck stops with an error when a supply carries more than 0.1 A. The detector stage decks pin every node to its transient voltage instead and start with direct Newton, as described in Noise bench operating point at ff, section Fix.
