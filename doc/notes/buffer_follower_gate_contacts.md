# Buffer follower gates contacted on both sides

**Seen.** The follower was first placed with its gate contacts asked for above the array only (topc 1, botc 0), with one gate bar above it. The written GDS showed poly contacts below every second finger as well, and the diffusion 0.155 um off the intended centre.

**Cause.** At the 0.54 um finger pitch of L = 0.25 um, the kit's generator contacts the gates above and below in turn whatever botc asks, so the device is symmetric and the single bar would have left 16 of the 32 gates open.

**Fix.** The follower is drawn with topc 1 and botc 1, a gate bar on each side, and the two bars joined by metal1 round both ends of the array. The side body taps moved out to 10.05 um from the centre to make room for the joiners. DRC and LVS passed at the first run after the change.
