# Grant margin short at ff_cold after the first widening

The first sizing for the drawn arbiter widened the cross NMOS to 2.0 µm and the cross PMOS, the filter PMOS and the first buffer's pull-down to 1.26 µm. On the extracted core of commit 422a15b (`python3 tools/arbiter_core.py margin`) the fast-first grant FF_k rose 228 ps ahead of its store clock TF_k+4 at tt and 203 ps ahead at ss_cold for a fast lead of about 2 ps, but only 162 ps ahead at ff_cold (lead 1.73 ps). Even at a 21 ps lead the grant came 360 ps after the fast node's edge at ff_cold, while the store clock came 604 ps after it.

Cause: at the fast corners the store clock, four fast stage delays and three buffers after the edge, shrinks with the ring, but most of the grant delay is the charging of the drawn grant and grant-bar nets (7 and 6 fF) through the filter PMOS and the first buffer, which shrinks less.

Fix: the cross PMOS, the filter PMOS and the first buffer's pull-down are 2.0 µm, as wide as the row allows without growing. The margin at a 2 ps lead then rose to 223 ps at ff_cold and 295 ps at tt (commit 69ff21d), and the latch nets gained 0.3 fF.
