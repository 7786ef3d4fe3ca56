# Conversions on the extracted core

With the drawn core in place of the schematic one, `signoff run signoff/sawvern.toml` on commit af34aac (in a separate work tree, with other simulations running beside it) trimmed the LSB to 19.6 to 20.6 ps at the five corners, but the conversion rows failed.

| corner | TRIM code | error at 0.1, 2.5, 4.9 ns (LSB) | t_0 at 0.1, 2.5, 4.9 ns (ps) | what the ring nodes show |
|---|---|---|---|---|
| tt | 10 | +0.39, +95.4, +2.68 | +6.7, −2.7, +7.0 | 2.5 ns: a tie (fast 1.8 ps ahead at node 6) registered at node 1, with one fast lap too few |
| ss_cold | 5 | +1.56, +2.07, +2.59 | +10.0, +6.3, −1.0 | every coincidence, with the fast edge 11.8 to 13.6 ps ahead, registered one comparison late |
| ss_hot | 3 | no reading | | the 2.5 ns conversion raised no DONE before the end of its run, and the bench stopped there |
| ff_cold | 18 | +0.58, +1.86, +79.1 | +5.7, +1.7, +1.3 | 4.9 ns: the right node, one slow lap too many |
| ff_hot | 17 | +0.63, +77.0, +76.7 | +6.0, +4.8, +6.7 | 2.5 ns: the right node, one fast lap too few; 4.9 ns: a tie registered late across node 0 |

The readings that registered at the right node with the right laps sit 0.4 to 0.7 LSB high at 0.1 ns and up to 2.7 LSB high at 4.9 ns.

The positions sweep on the extracted core (`signoff sim signoff/sawvern.toml positions`, commit 58a85f0, seven intervals from 2.5 ns in steps of one LSB) shows the pattern. At ss_cold all seven positions registered one comparison late with the right laps (+2.07 LSB each, the fast edge 0.4 to 13.4 ps ahead). At ff_cold all seven registered one comparison late (+1.86 LSB, the fast edge 1.6 to 5.3 ps ahead), and where the late registration crossed node 0 the fast laps were decoded one short (+72.3 LSB). At ss_hot the first conversion raised no DONE and the bench stopped.

Causes, as far as these runs show:

- The drawn core's wiring slowed the ring stages by about 70 % (t_f 131 ps at tt against 77 ps on the schematic), and the tap nets carry about 7.5 fF against the 3 fF estimate, while the detect, the lap counters and the control run at the speed of their kit cells. FIRE now comes 10.4 to 11.9 comparisons after the coincidence edge, against 11.7 to 13.0 on the schematic, and the decoder still assumes 11.8. Where the coincidence lies near node 0 the lap counters then stop on the wrong side of a node-0 edge, which reads about ±75 LSB. This is the counter-gate margin of finding C4, which was held on the schematic only.
- At ss_cold the arbiter did not grant the fast ring at leads of 11.8 to 13.6 ps, so every coincidence was registered a comparison late (+1 LSB). The arbiter's latch nets carry 11.2 and 11.8 fF and its filter nets 7 fF, none of which the arbiter's sizing assumed.
- The launch offset t_0 reaches +10 ps, because the skew load on LAUNCH_F was centred on the lighter schematic core.
- The growth of the error with the interval is the state-dependent ring period of doc/failures/arbiter-node-period.md, larger now that the arbiter's input PMOS is wider (doc/failures/arbiter-restore.md).

One attempt was run and not kept. The arbiter's cross pair, filter and first buffer were drawn at twice their widths (input devices and output buffer unchanged) and the converter run at ss_cold and tt (`signoff sim ... convert`, extracted core, not committed). At ss_cold the 0.1 ns coincidence then registered at the right node (+0.59 LSB against +1.56) and the readings were +0.59, +1.29 and +1.99 LSB. At tt the 2.5 ns conversion still read one fast lap short (+94.0 LSB), and the 4.9 ns one rose from +2.68 to +5.19 LSB: a tie registered one comparison late, and the rest of the rise was not traced. The wider arbiter helps the grant reach the store in time at ss_cold, but it does not mend the lap counts, and at tt it made the 4.9 ns reading worse.

A second attempt mended the detection faults that these runs showed. A late grant was sampled by two flip-flops that could disagree, which stopped every later coincidence at ss_hot (detect-split-grant-sample.md). The rings stopped before the lap-counter gates had all taken FIRE, so a node-0 pulse cut short by the stop was counted at ff_cold (laps-stop-pulse.md). The decoder's FIRE latency moved from 11.8 to 9.8 comparisons, the middle of the range that decoded every conversion on the extracted core (doc/detection.md, Counter gate). The convert bench on the extracted core then gave the readings below (`signoff sim signoff/sawvern.toml convert`, one corner a run, runs cv1 at ss_cold, ss_hot, ff_cold and ff_hot and cv2 at tt, the circuits of the commit that added this paragraph; the ss_cold and ss_hot runs decoded with 11.8, and their counts give the same readings with 9.8).

| corner | error at 0.1, 2.5, 4.9 ns (LSB) | fast lead at the coincidence (ps) | registered |
|---|---|---|---|
| tt | +0.39, +1.53, +2.68 | 12.9, 2.0, 10.7 | 2.5 ns one comparison late |
| ss_cold | +0.56, +2.07, +2.59 | 14.2, 17.5, 15.8 | 2.5 and 4.9 ns one comparison late |
| ss_hot | +0.66, +0.99, +2.32 | 15.7, 13.9, 7.3 | 4.9 ns one comparison late |
| ff_cold | +0.58, +1.86, +1.60 | 17.4, 0.9, 6.7 | 2.5 ns one comparison late |
| ff_hot | +0.63, +2.40, +2.17 | 18.2, 1.5, 3.5 | 2.5 and 4.9 ns one comparison late |

Every conversion now decodes the laps that the ring nodes show, and every one raised DONE. Two faults remain, both in the arbiter as drawn. The grant is late for leads of up to 17.5 ps at ss_cold, so a coincidence registers one comparison late (+1 LSB). The ring periods during a conversion differ from the calibrated ones. At tt, 4.9 ns, the slow ring ran its laps at 1956 to 1971 ps against 1972.7 ps calibrated, and it ran faster still (8 to 16 ps a lap at ff_cold and ss_cold) before the fast ring was launched. That adds 1.0 to 2.3 LSB to the readings that registered on time, growing with the laps.

A third attempt rearranged the arbiter in the layout and widened its latch devices for their wiring (doc/arbiter.md, doc/failures/arbiter-grant-ff-cold.md), and took the launch skew out of the qualifier (doc/failures/launch-offset.md). The grant then rose 223 to 380 ps before the store clock at a 2 ps lead at all five corners, and the convert runs (cv3, commit 76eef4f, same bench) registered every coincidence at its own comparison but two, which were near ties. The ring periods, however, moved more with the arbiter states than before: the slow ring's spread fell from 10.3 to 3.9 ps a lap at tt, but the fast ring's rose from 2.1 to 12.7 ps, because a losing input now draws more charge within its own edge than a winning one (doc/failures/arbiter-losing-input-period.md). The readings were +0.61, +2.00 and +2.39 LSB at tt, and up to +2.92 LSB at ff_hot.

The bench's gain correction was also biased. It timed three laps after a common launch, where every fast input wins, while a conversion runs with the slow edges leading, where every fast input loses. The start-up calibration will count the free-running rings over a window of microseconds, in which they slip through every phase. The convert, sweep and abnormal benches therefore calibrate the periods over two relative laps at the trimmed code (`calibrate` in sawvern/top.py), and the trim search still picks the code. At tt the calibrated fast period was 1757.3 ps against 1753.9 ps from the trim search. With it (runs cv4, commit 72e7cca):

| corner | TRIM code | calibrated LSB (ps) | error at 0.1, 2.5, 4.9 ns (LSB) | t_0 at 0.1 ns (ps) |
|---|---|---|---|---|
| tt | 6 | 20.09 | +0.52, +1.54, +1.55 | +3.67 |
| ss_cold | 2 | 19.78 | +0.44, +0.75, +1.05 | +4.85 |
| ss_hot | 0 | 19.11 | +0.27, +0.13, +0.99 | +3.19 |
| ff_cold | 15 | 19.24 | +0.30, +0.85, +1.66 | +3.15 |
| ff_hot | 12 | 19.25 | +0.31, +2.00, +1.03 | +2.45 |

Every conversion decodes its laps, and all but the 4.9 ns tie at tt and the 4.9 ns tie at ff_hot register at their own comparison. What remains is the state-dependent ring period, about +0.9 to +1.7 LSB after four to ten slow laps, so the rows still miss at tt, ff_cold and ff_hot. The t_0 figures at 2.5 and 4.9 ns (from −15 to +6 ps) come from fits over laps whose period moves with the arbiter state, and only the 0.1 ns ones, where both rings run in the same state, measure the launch.

Fix: none yet for the state-dependent period. The arbiter's input stage must draw the same charge within its edge whether its input wins or loses (doc/failures/arbiter-losing-input-period.md).

The decoder's FIRE latency, the store tap and the counter gate must be set again for the drawn core, the arbiter sized for its wiring, and the launch skew centred on the extracted core, each checked with the positions and lap sweeps on the extraction. The rows stand in `signoff/pending` with these figures.
