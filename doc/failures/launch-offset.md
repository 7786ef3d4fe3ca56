# Launch offset larger than its budget

The conversion errors of the whole converter sat below zero at every corner: −0.52, −0.76 and 0.00 LSB at tt, −0.75 and −0.39 LSB at ss_cold, and −0.45, −0.93 and −0.68 LSB at ff_hot (schematic, `convert` and `deadtime` benches, first-built qualifier, control and core). The fifteen readings of the clean-clone CI run averaged −0.54 LSB, so the launch offset t_0 was about −10 ps against its 6 ps budget.

## Cause

The launch offset testbench (benches/blocks/launch_offset.sp, driven by tools/launch_offset.py) launches both rings through the qualifier and fits a straight line to each ring's rising node edges over three laps. t_0 is the fast launch after STOP minus the slow launch after START. It found two causes.

The control's LAUNCH synchroniser hung one D pin on LAUNCH_S and nothing on LAUNCH_F, so the slow enable rose later. The first-built qualifier, control load and launch stage gave −9.53, −10.33 and −11.39 ps at tt (0.1, 2.5 and 4.9 ns). With the rebuilt qualifier and one catch-flop clock pin on each launch net, t_0 was −3.55, −3.91 and −4.96 ps. Both runs used the current core.

The slow ring's launch stage has EN on the middle device of its three-high pull-down stack, above the starved footer. At rest node 6 is high, so the top device is on and the node between the top and middle devices charges to about VDD − Vt. At launch that charge must leave through the starved footer along with the output charge. In the steady ring this node starts every fall near ground, because the middle device is always on. The fast ring has EN on the bottom device, where the precharged node discharges straight to ground. A rings-only run (a one-off copy of benches/blocks/ring_trim.sp that writes the node waveforms, EN through 50 Ω, tt, code 12, the core loads of that deck, schematic) put the slow ring's fitted launch 8.13 ps after EN and the fast ring's 1.85 ps after EN, a difference of 6.28 ps, while all seven stages of each ring had the same steady delays (89.68 ps rise and 65.13 ps fall in the slow ring).

## Ring changes tried

Two changes inside the launch stage were simulated in the same run and rejected, because each made stage 0 differ from the other six in the steady ring.

| launch stage | slow launch after EN | steady stage 0 fall | steady stage 0 rise |
|---|---|---|---|
| built (A = node 6 top, B = EN middle, footer) | 8.13 ps | 65.13 ps | 89.68 ps |
| A and B swapped (EN top, node 6 middle) | fit off by up to 8 ps | 72.08 ps | 108.91 ps |
| footer in the middle, EN at the bottom | 47.33 ps | 69.48 ps | 89.58 ps |

With EN on top, the node between the devices is charged through the always-on EN device in every lap, which slows both edges of stage 0. With EN below the footer, the footer source rises by the EN device's drain voltage, which starves stage 0 further and slows the next stage's rise from 89.68 to 98.38 ps, and the launch itself gets slower because both stack nodes are precharged. No arrangement of the stage keeps the node discharged at rest without a static path from the output through the top device. The launch stage is therefore left as built.

## Fix

The fast launch is skewed on purpose. An NMOS gate (nfet_01v8, W 0.64 µm, L 0.15 µm, source, drain and body on VSS) on LAUNCH_F inside the qualifier delays the fast ring's enable by about 4 ps at tt. It is a real gate load on the a21o_2 output, so its delay scales with the gate delays of the corner, while the slow ring's late start scales with the footer current. Both follow the stage delay, which the trim holds near the same value at every corner. At tt (launch offset testbench), one inv_1 input on LAUNCH_F added about 12 ps and one inv_2 input about 24 ps, too much. NMOS gates of 0.5 µm and 1.0 µm added about 3.3 and 6.6 ps, and 0.64 µm centres t_0 at tt.

## Results

t_0 from benches/blocks/launch_offset.sp (tools/launch_offset.py, schematic, current core, TRIM code nearest 20 ps in the earlier trim sweep and the tt code at sf and fs) is within ±6 ps at every corner run: 0.75, 0.27 and −0.77 ps at tt, 5.36, 1.55 and 0.54 ps at ss_cold, 3.84, −0.25 and −1.58 ps at ss_hot, −1.46, −3.24 and −2.57 ps at ff_cold, −0.55, −3.92 and −2.65 ps at ff_hot, 3.49, 2.82 and 1.80 ps at sf, and −1.78, −2.20 and −3.01 ps at fs (0.1, 2.5 and 4.9 ns). The worst case, 5.36 ps at ss_cold and 0.1 ns, leaves little room. The spread with interval comes from the rings, whose fitted launches move by up to 3 ps depending on whether the other ring runs in their first laps. Mismatch has not been run, and the whole-converter `convert` bench has not been rerun with this fix.

On the extracted core the launch stages see the drawn ring nodes, and the convert runs with the skew in place (cv1 and cv2 of doc/failures/extracted-conversions.md) gave t_0 at 0.1 ns of +6.69 (tt), +9.22 (ss_cold), +7.22 (ss_hot), +5.35 (ff_cold) and +6.02 ps (ff_hot). The skew NMOS was then taken out, which moves t_0 by about −4 ps at tt, and the qualifier's two launch nets carry the same loads again.
