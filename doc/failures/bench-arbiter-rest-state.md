# A tie decided by the arbiter's power-up state

After FREE was routed to the control, the convert bench at tt (`signoff sim signoff/sawvern.toml convert --corner tt`, commit 03b89ac, extracted core, schematic of the other blocks) read −0.477, +1.538 and +1.552 LSB at 0.1, 2.5 and 4.9 ns, and t_0 at 0.1 ns was +3.93 ps. Runs cv4 on commit 72e7cca, with the same core, read +0.52, +1.54 and +1.55 LSB and +3.67 ps. At 0.1 ns POS was 2, one comparison before the ring-node coincidence at node 4, where cv4 had registered it.

The 0.1 ns deck of that run was run again with only the control and top level of commit 557a3fa put back (runs in build/runs, not committed). It read POS 4, as cv4 did, and t_0 of +3.67 ps. Both rings launched at the same times in the two runs, to 0.1 ps. At node 2 the slow edge led the fast one by 2.27 ps with the earlier control and 2.53 ps with the new one, which is a tie. The same pair with the transient step at 19 ps and at 10 ps instead of 20 ps gave the same split (POS 4 and 2), with the slow edge at node 2 leading by −2.82 and −2.56 ps at 19 ps and by +1.56 and +1.84 ps at 10 ps.

Cause: the grant of arbiter 2 started in the other state. Even nodes rest high, so arbiters 0, 2, 4 and 6 have both inputs high before the launch and their latch state is undefined (Arbiter, Operation). The operating point put FF0 and FF2 high and FF4 and FF6 low with the earlier control, and FF0, FF4 and FF6 high and FF2 low with the new one, although the changed cells are static during the conversion. With FF2 starting high, it fell 170 ps before the tie and the slow input won the tie. With FF2 starting low, the fast grant rose 613 ps after the node edges and was stored. A decision this close therefore depends on the arbiter's state before it. The later edges then ran with arbiter 2 in the other state, which moved the t_0 fit by 0.26 ps.

The 0.1 ns reading at tt is therefore a tie whose outcome the bench does not control, and both outcomes are within the error limit. The 2.5 and 4.9 ns readings did not move.

Note that the step also moves t_0. With the earlier control, t_0 at 0.1 ns read +3.67 ps at the bench's 20 ps step, −0.98 ps at 19 ps and +3.25 ps at 10 ps, and both rings launched 7 to 10 ps earlier or later between the steps. The launch offset from these runs is resolved to a few ps only, against its 6 ps budget.

Fix: none yet. The convert bench should set every arbiter's state before the measured conversion, for example with a conversion ahead of it, so that a tie is not decided by the operating point.
