# A late grant stored two ways

On the extracted core at ss_hot the 2.5 ns conversion raised no DONE in its run (`signoff run signoff/sawvern.toml`, clean clone of a636940). The ring nodes showed the coincidence at node 0, the fast edge 14 ps ahead, and no FIRE at any later comparison.

A rerun of the same deck with the detect's stored bits saved showed the cause. The grant FF0 reached the core's port 134 ps before the store clock (fast tap 4 after its clock buffer), so with the gate delay in front of the flip-flops the data changed at the clock edge. The G flop took 375 ps and the B flop 601 ps from clock to output, both metastable. In the rerun both resolved to 0, and the coincidence was registered one comparison late at node 2. Whenever B resolves to 1 and G to 0, position 0 is not registered (G_0 low), and every later comparison is blocked by its predecessor's B, which is high from then on, so nothing ever fires. That is what the signed-off run showed.

Cause: G_k was formed from the grant and the slow tap before its own flip-flop (a21o), and B_k from the grant in a second flip-flop (or2), so a grant that came at the store edge was sampled twice and the two samples could disagree.

Fix: the grant is sampled once, into B_k, and the slow tap TS_k goes through its own flip-flop on the same clock. G_k is the AND of the two stored bits, formed in the three-input NOR that also reads B_k-2 (circuits/detect.spice). A late grant now reads either as a coincidence at k or, with both bits low, at the next comparison, one LSB late. The grant itself is still too slow on the extracted core, which is the arbiter's to mend (doc/failures/extracted-conversions.md).
