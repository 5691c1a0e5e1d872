# Loop deck operating point at tt

With the new detector circuits the whole loop deck no longer finds its operating point at tt. Every code is still zero at that point, because the harness drives its outputs only once the warm start is loaded, so the failure does not depend on the warm start. ngspice reports singular matrices at the inner nodes of the aperture's trim capacitors (n.xaperture.nt4b1#di, n.xaperture.nt8b5#t), dynamic and true gmin stepping fail, source stepping fails, and the transient stops with "Transient op failed, timestep too small". Both free-running decks of the first tt loop run stopped there, after 4 minutes of characterisation. At ss the same deck converges by source stepping, with singular-matrix warnings at the same kind of node during gmin stepping.

Cause: the operating point of the whole deck, about 1,000 FinFET devices with every code low, is at the edge of what gmin and source stepping solve, and the trim capacitors' inner nodes are the ones that stop it. The deck's 1 TΩ shunts do not bring it back at tt.

Fix: the deck skips the operating point. The supply ramps from zero over 400 ps, the transient starts with uic, and the ring's initial conditions are left out, as in the change to the deck's start for ff. A tt run with these start lines ran its three free-running decks in 80 to 85 s of CPU each and measured the deck's line. The committed deck keeps its old supply, start and options lines until that change is merged, so at tt it still fails as described.
