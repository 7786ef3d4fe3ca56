# Late order decision launched the fast ring late, cut it and launched it again

## Failure

A STOP edge just past the qualifier's order threshold launched the fast ring late, and at the slow corners and tt the launch was cut and a second launch followed. The order bench (`signoff sim signoff/sawvern.toml order`, qualifier alone from its schematic, commit b5ee10f) found the threshold to 0.01 ps and stepped STOP past it with the STOP clock running. It printed the LAUNCH_F edges and the lateness of each launch against an on-time one (ps).

| past the threshold (ps) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| threshold | 35.45 | 54.59 | 58.52 | 24.39 | 26.48 |
| 0.01 | 3 edges, +134.2 | 3 edges, +489.9 | 3 edges, +333.8 | +49.6 | +17.9 |
| 0.03 | +88.4 | 3 edges, +422.9 | 3 edges, +249.5 | +21.8 | +5.8 |
| 0.1 | +37.6 | 3 edges, +373.0 | 3 edges, +160.6 and +871.4 | +3.1 | +2.0 |
| 0.3 | +5.3 | 3 edges, +267.1 | +81.8 | +1.2 | +0.8 |
| 1 | +1.3 | +58.1 | +10.2 | +0.1 | 0.0 |
| 2 | +0.5 | +2.2 | +2.8 | −0.1 | −0.1 |

Three edges are a late launch, its cut and a second launch, which came with the next STOP edge except at ss_hot 0.1 ps past, where it came 0.87 ns after the first STOP edge. The whole converter at ss_cold (`order_convert` bench, extracted core, TRIM code 6, commit b5ee10f) put its own threshold at 52.847 ps (that bench wrote the START time to 0.1 ps then, so the threshold and the step past it are known only to 0.1 ps). STOP 0.01 ps past it launched the fast ring twice and gave counts that did not decode, with VALID high, while STOP 2 ps further read 69.89 ps (+0.75 LSB).

## Cause

The order flop (dfrbp_1, clocked by the STOP one-shot, D from the START one-shot) regenerates slowly near its setup time. A scratch deck of the qualifier at ss_cold (not kept) timed its Q at 307 ps after the clock with STOP 1 ns after START, 387 ps at 3 ps past the threshold, 552 ps at 1 ps, 870 ps at 0.1 ps and 1018 ps at 0.01 ps, about 65 ps for each factor of e near the threshold. The six-buffer line gave it 494 ps. When the flop resolved after the line end, the launch gate (stop_d and accept) took its edge from accept, and the re-arm gate, which still saw accept_n high, cleared the STOP one-shot and so ended the launch. The flop kept its late accept, so the next STOP edge launched again.

The qualifier sweep stepped the interval by 20 ps around the threshold and measured the settling margin from 0.1 ns, so no run had placed STOP within a picosecond of the threshold.

## Fix

The order is decided by a NAND mutex between the two one-shots (Qualifier, Order decision). Its regenerative NMOS are low-VT, so it regenerates several times faster than the flop at the slow corners. Each side holds its claim until both its one-shot and its line end are low, so a START that comes while a losing STOP edge is still in the line is granted only after the line end has fallen. The launch gate takes its edge from the line end, and the grant only opens it. The re-arm acts only on a STOP grant, so a late START grant can delay a launch but never cut one. Each line has seven buffers. Each line end carries a PMOS gate on the other side's latch node, so that both line ends see the same load in every state of the mutex. The order bench on the circuit of commit 8771af6 gives one launch within 3.8 ps of on time at every step at every corner, with the START grant 53 ps or more ahead of the line end (Qualifier, Order decision).

The `order_convert` bench on the whole converter at ss_cold (`signoff sim signoff/sawvern.toml order_convert --corner ss_cold`, extracted core, circuits of commit 8771af6, 2 ps step limit) trims to code 6, calibrates an LSB of 19.93 ps and puts the converter's threshold at 32.773 ps. STOP 0.01 ps past it and STOP 2 ps further each launched both rings once and gave the same counts, reading 29.89 ps (−0.15 and −0.25 LSB) with VALID high.

The whole-converter decks had taken a 20 ps step limit until then. In scratch decks of the whole converter at ss_cold (not kept), that made both delay lines about 16 ps slower than a 2 ps limit with STOP 1 ns after START, and moved t_0 by 1.6 ps or less, but 12 to 26 ps slower, by amounts that differed between the two lines, near the order threshold. The `order_convert` bench now takes 2 ps steps, and the other benches still take 20 ps. The same bench also wrote START to 0.1 ps until it was mended to 0.1 fs, so its earlier bisection could not resolve 0.01 ps, and its third attempt at a stalled time step, which moves START by 10⁻⁴ ps, changed nothing in the deck.

## Attempts

The attempts ran in the order bench or in a scratch deck of the mutex alone driven by two inverters, neither kept.

- A mutex of standard-VT devices, like the core's arbiter, took about 0.95 ns to grant 0.01 ps past its balance at ss_cold (95 ps for each factor of e), no sooner than the flop.
- Low-VT NMOS and 2 µm low-VT PMOS at their 0.35 µm length launched 0.7 ps late at ss_cold but 79 ps late at ss_hot, 0.01 ps past the threshold, with six buffers and inverters on the grants.
- Standard-VT PMOS in their place launched 3 ps late at ss_hot and 6 ps late at ss_cold with seven buffers. In the scratch deck the mutex granted 0.01 ps past its balance after 507 ps at ss_cold and 410 ps at ss_hot with standard-VT PMOS, 397 and 463 ps with low-VT PMOS, and 390 and 431 ps with both in parallel, which the circuit now has.
- A START claim through two inverters put the threshold at 65 to 69 ps at the slow corners, near the 70 ps that the qualifier allows. An RC of a res_high_po and the mutex input, with low-VT STOP inputs, gives 21.9 to 35.1 ps.
- Without twins the qualifier sweep at tt read t_0 of 5.7 to 6.7 ps for accepted STOP edges, against 0.2 to 0.5 ps with the order flop (the same sweep on commit 35ba437), because the restore PMOS on the losing side's line end takes more charge. A fixed twin on each line end mended the accepted edges but left a STOP edge taken after a rejected one at −2.9 ps. Twins on the other side's latch node gave 1.1 to 3.1 ps at tt and −2.1 to +0.5 ps at ss_cold, and 3.5 to 4.6 ps at ff_cold, where the RC on the START input and the weak grant on the LAUNCH_F gate still told the paths apart. With twins of those too (commit 6637759) the sweep read 1.2 to 2.2 ps at tt, 1.6 to 2.9 ps at ss_cold and 1.3 to 2.4 ps at ff_cold, but the convert bench at ss_cold then put the error model's readings 0.78 to 1.62 LSB above the transistors', where they had agreed within 0.81 LSB, and the model_agreement row missed. The model's block runs measured the fast launch 15 ps later against the slow launch for a change that the qualifier sweep put at 2.4 ps, and both whole-converter decks take 20 ps steps. Those twins were taken out again.

## Cost

The mutex and the seventh buffer add to the energy of every STOP edge that meets an armed, idle converter. A scratch deck of the qualifier alone at tt (STOP as the 200 MHz clock, ARM high, no START, not kept) took 240 fJ a STOP cycle with the order flop and 286 fJ with the mutex. With about 11 such edges in each 100 ns at 10 MS/s, that is about 5 µW more while STOP runs. The power bench then drove one STOP edge a conversion and did not see it.
