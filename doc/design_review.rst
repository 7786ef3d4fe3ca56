Design review
=============

The plan was read against the specification before design work, and the faults below were
reported with a failing case each. A second reading of the plan added cases R1 to R3. The
table gives the fix adopted in the circuits and the test or run that covers it. A test named
here is run by ``make test`` unless the entry says otherwise. Where a run is not built yet the
entry says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run
   * - 1
     - high
     - Coincidence gates compared a fresh decision with a stale one, so the gate two positions
       ahead fired on its re-arm value at 0.1 ns and about half a lap early at 2.5 and 4.9 ns.
     - Each decision is stored once per comparison, and coincidence k is evaluated in its own
       slot from the stored decisions k and k - 2, with the first comparison blanked. FIRE and
       POS are held until the clear.
     - ``tests/test_events.py`` sweeps 0 to 5 ns in 1 ps steps on the event model and every
       reading stays in its bin. On transistors the ``convert``, ``positions`` and ``lapsweep``
       benches apply the detection rule to the ring-node waveforms and print the node it finds
       beside POS. They agreed in every run that printed both (positions at tt, convert at
       ff_hot, lapsweep at ff_cold and ss_cold, schematic).
   * - 2
     - high
     - A decision register clocked by the edge its arbiter was still resolving declared the
       coincidence 5 to 15 LSB early.
     - The decision of arbiter k is stored on fast tap k + 4, four fast stage delays after the
       fast edge it judges.
     - ``benches/blocks/arbiter_sweep.sp`` with ``tools/arbiter_sweep.py`` at tt, ss_cold and
       ff_cold (see ``doc/arbiter.md``).
   * - 3
     - high
     - Stopping the rings raced the node-0 lap counters, so a reading was off by 7 LSB or a
       whole lap depending on j and corner.
     - Two counters per ring count the rising and falling node-0 taps half a lap apart. FIRE
       gates the counter clocks before the ring enables fall, and the decoder picks the counter
       whose edges lie away from the gate and takes off the edges it counted after the
       coincidence.
     - ``tests/test_decoder.py`` checks the counter choice in both orders, and the event sweep
       of finding 1 covers every j. On transistors the benches compare the decoded N_S and N_F
       with the node-0 rises read from the waveforms. The ``positions`` bench (one LSB steps at
       every j from 2.5 ns, tt) and the ``lapsweep`` bench at ff_cold each lost one count at
       j = 4, because FIRE cut a count pulse short (doc/failures/laps-truncated-count.md). With
       clock-gating latches on the counter clocks the ``positions`` bench decodes all seven
       positions at tt. The sweep over two slow laps at three corners is not run.
   * - 4
     - high
     - The STOP path waited for the order decision while START did not, and a rejected STOP
       never returned READY.
     - Equal receiver, delay and capture paths on START and STOP, with the order decided on a
       fast START flag ahead of the delayed STOP edge. A 6-cycle CLK timeout stops the rings,
       clears VALID and re-arms.
     - ``benches/blocks/qualifier_*.sp`` sweep 0 to 400 ps at ss_cold (see
       ``doc/qualifier.md``). The ``abnormal`` bench runs the whole converter at ss_cold
       (schematic): with STOP 20 ps before START and with START alone the timeout brought READY
       back 52.7 ns after START with VALID low, and a runt START of half the supply for 150 ps
       launched nothing, so READY never fell.
   * - 5
     - high
     - The interval equation had no tap-position term and read the top of the bin.
     - Delta t = N_S T_S - N_F T_F + (j - 3.5) LSB + t_0, with j counted from the rising node-0
       tap.
     - ``tests/test_decoder.py``: ideal 65 and 55 ps rings at 0.1, 2.5 and 4.9 ns and at all
       seven positions, within 0.5 LSB, and two cases worked by hand.
   * - 6
     - high
     - A 2 us calibration window gives up to 1.6 LSB of error at 4.9 ns.
     - Windows of at least 16 us and 16-bit ring counts.
     - Belongs to the error model and the calibration logic, which are not built yet.
   * - 7
     - medium
     - The error budget left out the seam and the arbiter offset.
     - Re-split budget, total 1.45 LSB, and a DNL budget of 0.8 LSB.
     - Belongs to the error model, not built yet.
   * - 8
     - medium
     - With a 45 ps fast stage the first counter flip-flop had about 1% margin at ss_cold.
     - Fast stage of 55 to 70 ps at tt and 80 to 100 ps at ss.
     - ``benches/blocks/laps_ss_cold.sp`` and ``laps_ss_hot.sp`` count 64 periods at the fastest
       design point and bisect the first flop's toggle limit (see ``doc/logic.md``).
   * - 9
     - medium
     - The dead-time budget contradicted the catch-up formula, and a 4.9 ns bench misses the
       worst residue.
     - 20 ns STOP to FIRE, control in at most 5 CLK cycles, and a bench at the worst residue.
     - The ``deadtime`` bench at ss_cold and ss_hot, at 2 T_S - LSB/2 and at 4.9 ns. At ss_cold
       and ss_hot (schematic, CI run) STOP to READY was 35.0 and 35.0 ns at the worst residue and
       32.8 and 32.8 ns at 4.9 ns.
   * - 10
     - medium
     - CLK-driven logic was missing from the power budget.
     - Clocked logic under 0.3 mW, calibration logic clock-gated after start-up.
     - The ``power`` bench at tt over three 100 ns cycles with the control on transistors:
       0.418 mW average and 39.0 uA idle after reset (schematic, CI run). The control block alone drew
       50 uW idle and 73 uW busy at 200 MHz in ``benches/blocks/control_tt.sp``.
   * - 11
     - low
     - 1 pF on VBN gave 70 uV rms at 85 C.
     - At least 2 pF of MIM capacitance on VBN.
     - ``.noise`` of the DAC output (see ``doc/rings.md``).
   * - R1
     - medium
     - Arbiters on the ring nodes load a node differently when its NAND input is blocked or
       switching, which bends the transfer curve within a slow lap.
     - The arbiters are driven from the tap buffers, so a ring node sees only the next stage
       and one tap buffer.
     - ``benches/blocks/case_r1_node_load.sp`` at ss_cold: with this arbiter (input NMOS at
       the source end, 1.7 fF) an arbiter input on the ring node moves the stage delay by 0.02 ps
       between the blocked and the open state, and by 0.00 ps behind a tap buffer, so the case
       is far smaller than the 1.6 ps assumed. The ``lapsweep`` bench converts nine intervals
       across one slow lap, half a lap among them. At ss_cold it found a false coincidence at
       1.2475 ns that came from unequal store-clock loads, not from the node load
       (doc/failures/detect-store-clock-load.md). After that fix all nine intervals decoded at
       ss_cold, with errors from -0.67 to +0.05 LSB (schematic).
   * - R2
     - medium
     - A late arbiter decision read differently by two coincidence flip-flops loses the
       coincidence.
     - The decision of each arbiter is stored once, and both comparisons that need it read the
       stored bit.
     - Built into ``circuits/detect.spice``. ``tests/test_events.py`` sweeps 3.00 to 3.06 ns in
       0.1 ps steps on the event model at t_s 100 ps and t_f 90 ps with every decision within 3 ps
       of a tie read as slow-first: no coincidence is lost and the worst error is 0.65 LSB. On
       transistors the ``lapsweep`` run at ss_cold met a tie by chance at 1.2475 ns (fast edge
       0.1 ps ahead at node 1): the coincidence registered one comparison later at node 3 and the
       reading was +0.05 LSB off. A fine transistor sweep through a tie is not run.
   * - R3
     - medium
     - A 0.2 LSB calibration error on frac(T_S/LSB) lets the seam rule exceed the DNL limit.
     - The calibration must give the fraction within 0.05 LSB, with windows of at least 64 us.
     - Belongs to the calibration logic and the error model, not built yet.
