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

Review of the first circuit
---------------------------

The whole converter at typical was then read as netlists, with block-level runs using the kit's
mismatch models. Findings C1 to C7 below were reported with a failing case each. C1 and C2
changed the detection path, so the changed plan was read twice more before it was built, each
time by a reviewer with no part in it, working cases through the plan and the event model.
Their findings are V1 to V5 (first reading) and W1 to W4 (second reading).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run
   * - C1
     - high
     - A slow lead above X = H_s + t_handover - t_store (about 755 ps at ss_cold) was stored as
       fast-first after the arbiter handed its grant over. Mismatch spreads X by 17.6 ps sigma
       between positions, and whenever X(k-2) - X(k) exceeded one LSB the rule fired at the
       F to S step, about 35 LSB early.
     - Each position stores two bits on tap k + 4: the grant B_k and G_k, the grant while slow
       tap k is high. A coincidence needs G_k and not B_k-2 (``circuits/detect.spice``). The
       slow tap has fallen at every lead where the hand-over acts, so its spread no longer
       matters.
     - ``tests/test_events.py``: the event model with the hand-over (455 ps, 15.7 ps sigma) and
       pulse-width skew (8 ps sigma) of one fixed draw reads 35 LSB early on the grants alone
       and keeps every reading in its bin with the two bits. The block-level mismatch run of
       ``doc/detection.md`` checks FIRE against the ring nodes: 12 cases a seed, 5 seeds at tt
       and 5 at ss_cold, gave no false FIRE (ten ties decided one comparison off, each within the
       measured offset of its position).
   * - C2
     - high
     - The tap buffers' small input devices gave a slow-minus-fast delay sigma of 11.2 ps
       (0.58 LSB) at ss_cold, and the arbiters judged the buffered taps.
     - The arbiters take their inputs from the ring nodes. The tap buffers drive only the
       clocks, the slow-tap samples and the counters.
     - The node-to-decision offset bench of ``doc/detection.md``, every position, per-sample
       figures: 2.37 ps rms at tt and 3.09 ps at ss_cold (5 seeds), over the 1.5 ps budget of the
       arbiter offset and listed as ``arbiter_offset`` in ``signoff/pending``.
   * - C3
     - medium-high
     - The launch offset t_0 was about -9 ps against its 6 ps budget. The control's synchroniser
       loaded LAUNCH_S only (-3.8 ps), and the slow ring's launch stage drains a precharged stack
       node through its starved footer (about 6 ps late).
     - The control synchronises both launches, so both carry the same load. Every ring stage must
       stay the same gate, and both rewirings of the launch stage that were tried changed its steady
       delay, so a small gate load on LAUNCH_F in the qualifier matches the slow ring's late start
       (``doc/failures/launch-offset.md``).
     - ``tools/launch_offset.py`` fits the ring-node edges at seven corners, within 6 ps at every
       one (``doc/qualifier.md``). The ``convert`` bench prints t_0 from the same kind of fit for
       every conversion, and ``tests/test_waveforms.py`` checks that fit on known rings.
   * - C4
     - medium-high
     - FIRE came 12.1 to 14.0 comparisons after the coincidence edge while the decoder assumed
       11.8 and held only from about 10 to 14. One extra lap reads about -60 LSB.
     - With the arbiters on the ring nodes the decisions come a tap buffer earlier, and FIRE now
       comes 11.7 to 12.5 comparisons after the coincidence edge, centred on the decoder value.
       The ``convert`` bench prints, for every conversion, the window of assumed latencies that
       decode to the laps read from the ring nodes and the margin of the decoder value to its
       nearer end (``sawvern.decoder.latency_window``).
     - On the schematic (tt, ss_cold, ff_cold) every window held 11.8 with at least 1.9
       comparisons of margin. The sweep of all seven positions at ss_hot, ss_cold and ff_cold on
       the extracted core (``make positions``) waits for the drawn core and is listed in
       ``signoff/pending``.
   * - C5
     - medium
     - A runt START caught by the mark flop but not by the launch path let the next STOP launch
       the fast ring alone, and VALID rose with N_S = 0.
     - One regenerating one-shot per input feeds both the mark and the launch. The order mutex
       only gates LAUNCH_F and re-arms a rejected STOP. VALID needs both launches.
     - The ``abnormal`` bench at tt and ss_cold (``doc/qualifier.md``): a runt START, alone or
       followed by STOP, launched nothing and left VALID low, and STOP, START, STOP read START to
       the second STOP. ``rtl/control_tb.sv`` checks the VALID rule in Icarus.
   * - C6
     - medium
     - The slow stage's three-high stack has 5.1 ps/fF of load sensitivity against 4.4 ps/fF for
       the plain stage, so equal wire still leaves 1.3 ps/fF between the rings.
     - Held in the layout: the fast half of every slice is the slow half turned about its centre,
       so each fast node has the same devices, tracks and neighbours as its slow partner
       (``doc/layout.md``). The slower slow stage still turns equal wire into a larger delay, and
       the trim takes that up at each corner.
     - ``make node-caps`` (``tools/node_caps.py`` on the extraction, ``tests/test_node_caps.py``):
       every slow and fast node pair within 0.30 fF (11.6 to 13.6 fF a node).
   * - C7
     - low
     - DAC steps of 2.2 to 2.5 ps were reported at ff and 1.71 V and at ss and 1.89 V.
     - Recorded with the crossed corners.
     - ``make crossed`` (``doc/crossed_corners.md``): those two crossings stay under 2 ps (1.85
       and 1.84 ps), but sf_cold (2.39 ps) and fs_cold (2.75 ps) miss and are listed in
       ``signoff/pending``.
   * - C8
     - medium
     - Found in the ``convert`` run at ss_cold after C1 and C2 were built. With the arbiters on
       the ring nodes, the ring periods move by up to 2.5 ps a lap with
       the arbiter states, so a conversion's laps run at periods the free-running calibration
       does not see. The 4.9 ns reading at ss_cold was +1.17 LSB.
     - None yet (``doc/failures/arbiter-node-period.md``). The error model must carry it.
     - ``convert`` bench at ss_cold. Listed as ``arbiter_state_period`` in ``signoff/pending``.
   * - C9
     - high
     - Found in the extraction of the first drawn core. Each ring node carried 17 to 26 fF of
       wiring against the schematic's 2 fF estimate, so the fast stage took 151 ps and the trim
       ran out at code 0 (29.0 ps at tt).
     - Devices without guard rings on a 1.06 µm column grid, ring-node drains on met3 drops,
       narrow ring tracks that share places, and supplies between consecutive nodes
       (``doc/failures/core-wiring-capacitance.md``). The footer widened from 4 to 6 µm, so the
       trim reaches 20 ps at ss_hot with the remaining 12 to 14 fF.
     - The ``lsb`` row of ``signoff/core.toml`` on the extracted core at the five corners.
   * - C10
     - high
     - Found in the first conversions on the extracted core. The winning arbiter input's latch node
       was not back at VDD when the next edges came, because its minimum-width restore PMOS drove
       15.6 fF of wire, so every position kept granting the slow ring and the 2.5 ns reading was
       +5.5 LSB.
     - Input PMOS 1.0 µm wide (``doc/failures/arbiter-restore.md``).
     - A rerun of that conversion saving the latch nodes: both back above 1.75 V before the edges.
   * - C11
     - high
     - Found in the same runs after C10. The grant reached the detect about 800 ps after the ring
       edges, past the store on tap k + 4, because the arbiter's two halves sat either side of the
       core's middle and its latch and filter nets carried 10 to 16 fF.
     - Each arbiter is one row pair with its inputs, the B half mirrored about the slice centre,
       and the ring nodes reach its inputs through their drain drops. The latch nets now carry
       11.2 and 11.8 fF and the filter nets 7 fF.
     - ``convert`` on the extracted core (README, Results).
   * - C12
     - high
     - Found in ``signoff run signoff/sawvern.toml`` on the extracted core after C9 to C11. Three
       conversions read about 75 LSB off from lap miscounts near node 0, every coincidence at
       ss_cold registered a comparison late, and at ss_hot one conversion raised no DONE.
     - The decoder's FIRE latency moved from 11.8 to 9.8 comparisons for the slower rings
       (``doc/detection.md``, Counter gate), and C13 and C14 mend the detect and the lap counters.
       The arbiter's late grants and the state-dependent ring periods remain
       (``doc/failures/extracted-conversions.md``).
     - ``convert`` on the extracted core at the five corners: every conversion decodes the laps
       that the ring nodes show, and readings of up to +2.68 LSB remain. Listed as
       ``sawvern:spec:function_typical`` and ``sawvern:spec:conversion_error`` in
       ``signoff/pending``.
   * - C13
     - high
     - Found in C12's ss_hot conversion. A grant that reached the detect at its store edge was
       sampled by two flip-flops, G_k through an a21o and B_k through an or2, and the pair could
       resolve to B_k = 1 and G_k = 0. Position k then does not fire and blocks every later one,
       so no coincidence fires at all.
     - G_k is formed after the flip-flops from B_k and a stored copy of the slow tap, so the grant
       is sampled once (``doc/failures/detect-split-grant-sample.md``).
     - ``convert`` on the extracted core at ss_hot: all three intervals read, 0.66, 0.99 and
       2.32 LSB.
   * - C14
     - high
     - Found in C12's ff_cold conversion. The rings stopped three gates after FIRE, before a
       counter gate whose clock was high at FIRE could take FIRE, and the node-0 pulse cut short
       by the stop was counted (+79 LSB).
     - The count gates are a latch and an AND gate, and the rings stop once all four latches hold
       FIRE (``doc/failures/laps-stop-pulse.md``).
     - ``convert`` on the extracted core at ff_cold.
   * - C15
     - high
     - Found in the abnormal bench on the extracted core at ss_cold. The slower drawn rings make a
       relative lap about 40 ns long, and the six-cycle timeout ended a 4.7 ns conversion before
       its coincidence, so VALID stayed low. The dead-time bench missed it, because the slow ring
       runs faster before STOP than calibrated and its "worst" interval wrapped to a short
       catch-up.
     - The timeout counts eleven cycles, and the dead-time bench converts three LSB under two slow
       laps and fails when VALID is low (``doc/failures/control-timeout.md``).
     - ``abnormal`` and ``deadtime`` on the extracted core at ss_cold; ``tests/test_control_rtl.py``
       checks the 14 cycles from START to the timeout's DONE.
   * - C16
     - high
     - Found in C12's runs. The drawn arbiter granted late: at a 2 ps fast lead the slow input won at
       every corner, and leads of up to 17.5 ps registered a comparison late at ss_cold, because
       the latch nets carried 11 to 12 fF, 3.35 fF of it from LA to LB.
     - The arbiter's inputs sit under the ring-node drops, its latch and grant links sit behind
       VSS shields, and its cross pair, filter PMOS and first pull-down are 2 µm wide
       (``doc/arbiter.md``, ``doc/failures/arbiter-grant-ff-cold.md``).
     - ``make arbiter-core``: the grant rises 223 to 380 ps before the store clock at a 2 ps lead
       at the five corners. The fast ring's state-dependent period rose to 12.7 ps a lap at tt
       (``doc/failures/arbiter-losing-input-period.md``), listed as ``arbiter_state_period``.
   * - C17
     - medium
     - The convert bench's gain correction timed three laps after a common launch, where every fast
       input wins, so with state-dependent periods it was biased against every conversion, where
       the fast inputs lose.
     - The convert, sweep and abnormal benches calibrate the periods over two relative laps at the
       trimmed code, as the start-up calibration averages every state.
     - ``tests/test_calibration.py``; ``convert`` on the extracted core: ss_cold and ss_hot hold,
       tt, ff_cold and ff_hot read up to +1.55, +1.66 and +2.00 LSB.
   * - V1
     - high
     - The first changed plan held the grant until both arbiter inputs fell. Its gates held a fast
       grant as well, and near half a lap of lead the two pulse trains have no common low time for
       a whole lap, so a stale fast grant was stored over the next slow edge. The event model read
       161 to 250 of 4900 intervals 20 to 32 LSB off, one window holding 4.9 ns at tt.
     - The held grant was dropped before it was built. The arbiter keeps its hand-over, and the
       detect block stores the two bits of C1 instead.
     - ``tests/test_events.py`` sweeps 0 to 5 ns in 1 ps steps with both rest grants.
   * - V2
     - medium
     - The event model started every even arbiter with the slow grant, the one rest state that
       hides a stale fast grant.
     - The model takes the rest grant as a parameter.
     - ``tests/test_events.py`` runs the 1 ps sweeps with both rest grants.
   * - V3, W3
     - medium
     - The arbiter offset of 1.11 ps rms was measured with tap-buffer edges. Ring-node edges are
       slower (10.4 to 13.5 mV/ps simulated), which scales it to about 2.3 to 2.7 ps against the
       1.5 ps budget.
     - No resize before a measurement. The node-to-decision offset is measured with mismatch.
     - The decision-offset bench of ``doc/detection.md``: 2.37 ps rms at tt and 3.09 ps at
       ss_cold, over the budget (``arbiter_offset`` in ``signoff/pending``).
   * - V4, W2
     - medium
     - An arbiter input on every ring node raises t_f at tt from 67.4 to about 74 ps, outside the
       55 to 70 ps window of the plan.
     - None yet. The converter runs at t_f = 76.6 ps at tt (schematic), which lengthens the dead
       time and raises the counter margin, and the trim search still finds an LSB within its row.
     - ``convert`` and ``lsb`` benches at every corner. Listed as ``fast_stage_delay`` in
       ``signoff/pending``.
   * - V5, W4
     - medium
     - In FREE mode both rings start together, a coincidence comes within one relative lap, and
       FIRE stops the lap counters, so the calibration window cannot count laps through them.
     - FREE holds the detect and lap counters clear (D3). The counting belongs to the calibration
       logic, not built yet.
     - Listed under ``calibration_logic`` in ``signoff/pending``.
   * - W1
     - high
     - A decision gated by the slow tap alone adds a step where the slow edge comes just after the
       store. That step moves with two tap buffers (about 15 ps sigma between positions) and fired
       about 18 comparisons early near a whole slow lap of residue, under one LSB and in FREE mode.
     - The previous comparison is read from the ungated grant B_k-2, so the rule is G_k and not
       B_k-2 (C1).
     - ``tests/test_events.py`` shows the gated rule firing early with a tap skew of +15 and -10 ps
       and the paired rule holding, over residues under one LSB and near a whole slow lap.

Review of the drawn core
------------------------

The landed converter with its drawn and extracted core was read as netlists and failure notes,
with two arbiter block decks at tt on ring-like nodes that carry the drawn latch, grant and
coupling capacitances, and a Monte Carlo of the code widths. Findings D1 to D5 were reported
with a failing case each. The error model (``doc/model.md``) was built to judge them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run
   * - D1
     - high
     - The ring-period shift lives in the arbiter's contest window: at slow leads of 40 to 300 ps
       the fast input was delayed by up to 1.45 ps a comparison, while a settled losing state moved
       it by under 0.25 ps. The block deck explained about 60 % of the extracted 12.7 ps a lap.
     - Not fixed in the circuit. The error model carries it: the lead sweep of the extracted core
       gives each ring's delay shift against the slow lead, the slow ring's delays alone and each
       stage's step to far leads (``model/blocks.py``), and the model applies them edge by edge.
     - The ``model`` bench at every corner and sample (lead sweep of -0.3 to about +1.0 ns, one
       run a sample), summed up by ``python3 tools/model_shifts.py`` on the nominal runs of
       the sign-off run on commit cefb3e3 (extracted core): the contest delays a fast rise by up
       to 2.34 ps a comparison at a slow lead of 197 ps at tt, 3.18 ps at ss_cold, 2.72 ps at
       ss_hot, 2.11 ps at ff_cold and 1.93 ps at ff_hot, and a fast fall by 0.62 to 1.11 ps; the
       slow rises are delayed by 1.90 to 3.05 ps where the fast edge leads by 146 to 232 ps. The
       slow ring alone laps 0.4 to 2.6 ps slower than beside the fast ring at far leads (1.89853
       against 1.89592 ns at tt). The convert bench runs the same blocks, and the model reads
       its conversions within 0.96 LSB at every corner (``model_diff_lsb``).
   * - D2
     - high
     - The locked intervals have residues of only 100 to 225 ps at ss_cold and ss_hot, so they
       barely cross the contest window there, while longer residues at the other corners read
       0.55 to 1.69 LSB above the 0.1 ns reading. The INL row judges the whole range.
     - None in the circuit. The model sweeps 0 to 5 ns at every corner, and ``make review``
       converts a slow lap plus 0.6 ns and three LSB under two slow laps on transistors at
       ss_cold and ss_hot, with the model's reading beside each.
     - ``inl`` row (``model`` bench) and the ``residues`` bench (``make review``), both on the
       extracted core of commit cefb3e3. The model reads INL of -2.0 to -2.8 LSB at ss_cold and
       ss_hot over 0 to 5 ns and -1.0 to -1.8 LSB at the other corners. On transistors a slow
       lap plus 0.6 ns (2.945 ns) reads +2.59 LSB at ss_cold and +2.65 LSB at ss_hot (model
       +3.05 and +2.59), and two slow laps less three LSB (4.631 ns) read +0.15 and +0.69 LSB
       (model +1.47 and +0.56), against -0.14 to +1.28 LSB at the three locked intervals there.
   * - D3
     - high
     - FREE mode could not be counted: with both rings free the first coincidence fired within a
       relative lap, FIRE gated and cleared the lap counters, and DONE and VALID pulsed about 360
       times in 16 us at tt.
     - FREE resets the control's DONE, VALID, clear and READY registers through an and2b_1 with
       RST_N, so ARM and CLR_N hold the detect and lap counters clear, DONE, READY and VALID stay
       low, and the converter re-arms on the first CLK edge after FREE falls
       (``doc/failures/free-mode-converts.md``). The calibration logic will count the node-0 taps
       through its own prescaler.
     - ``free`` bench on the extracted core (commit 03b89ac): no DONE, VALID or FIRE rise in 160 ns
       of FREE at tt and ff_cold, against 4 FIRE, 4 DONE and 1 VALID at tt on the circuits of
       557a3fa; 84 slow and 91 fast node-0 laps at tt and 106 and 117 at ff_cold, counted from
       the waveforms; READY back on the first CLK edge and a valid 0.1 ns conversion after FREE.
       ``tests/test_control_rtl.py`` checks FREE in Icarus.
   * - D4
     - high
     - The DNL row was at risk. A Monte Carlo of the code widths passed in 72 % of trials with the
       schematic sigmas and in 0.2 % with both scaled by 1.67 for the extracted edges, and neither
       sigma had been measured on the extraction.
     - Not fixed in the circuit. Each model run measures its own stage mismatch: the comparison
       gains come from the lead sweep of its sample, so each of the 40 mismatch samples carries
       the drawn edges' spread, and the bench prints the pass probability of 1,000 draws at
       that sample's spread beside its fixed-seed DNL. The decision-offset sigma was not measured
       on the extraction: the searches cost several times the model's budget
       (``doc/failures/arbiter-offset-cost.md``), so the offsets are zero in these figures.
     - ``dnl`` row (``model`` bench, nominal and eight samples at five corners, sign-off run on
       commit cefb3e3): DNL from -0.99 to +1.15 LSB, 13 of 45 runs outside ±0.9 LSB (4 at tt,
       4 at ss_cold, 5 at ss_hot, none at the fast corners). The pass probability is 0.83 to
       1.00 a sample; it is first order and leaves out the seam codes
       (``doc/failures/model-rows.md``).
   * - D5
     - medium
     - ss_hot trimmed at code 0 (19.94 ps on the extraction), against the trim-span budget of 16 ps
       or less at code 0, and about 9 % of parts would lie over 22 ps there.
     - The slow-stage footer is 10 um, drawn as five parts of 2 um, and the trim taps are placed
       on a footer sweep of the extracted core at five corners (tap 0 stays at VBN/VDD 0.9375,
       tap 31 moves to 0.4719). The power row follows the trimmed LSB and is traced in
       ``doc/failures/trim-floor-ss-hot.md``.
     - lsb row of ``signoff run signoff/core.toml`` and ``make trim-span`` on the extracted core
       (commit 5df0397): ss_hot trims to code 4 (19.72 ps), code 0 gives 10.32 to 13.98 ps at the
       five corners and code 31 29.55 to 635.9 ps; ``make floor-mismatch`` at ss_hot, code 0,
       eight samples: 11.61 to 14.29 ps, under 18 ps in each. In the sign-off run on commit
       cefb3e3 the model's search trims ss_hot to code 5 (20.70 ps on transistors).
   * - D6
     - high
     - STOP just past the order threshold: the order flop resolved after the line end, so the
       launch came late, was cut and repeated, with VALID high.
     - Low-VT order mutex; the line end times the launch.
     - ``order`` bench, five corners; ``order_convert`` at ss_cold.
   * - D7
     - low
     - Each STOP clock edge before START runs the one-shot, line and mutex: 286 fJ.
     - Not fixed. A STOP gate (49 fJ an edge) moved the tt 2.5 ns decision; taken out.
     - ``power`` bench, STOP running; ``convert_fine_clock``.
