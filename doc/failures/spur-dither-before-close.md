# Spur deck's dither change inside the window

The spur deck changes the dither code once a reference cycle, and the bench checks that each change
comes after a window has closed, as the control's code does at the detector. The deck placed the change
1.0 ns after the reference source starts to fall, which its comment gave as after the close at every
corner (at most 0.63 ns after ctl_clk). With junction areas and doubled wire loads the window stays
open up to about 0.8 ns after ctl_clk at trim 0 at ss (the tdc bench's hold_after_ctl, 789 ps), and
longer at the spur deck's trim, so the first change came before the first close and the doubled-wire
spur bench at ss stopped with no figure (clean-clone CI run of commit 39b2596; with single loads at ss
the change came only 90 ps after the close).

Fix: the change comes 1.3 ns after the reference falls. The doubled-wire spur bench at ss then gave
−68.4 dBc against −35 dBc (signoff sim at ss on commit 8400f2a), and the next window still opens more
than 1.1 ns after the change at every corner.
