# Runt START launched the fast ring alone

The first qualifier sent each received START edge to two places: a mark flop (dfrtp_1) clocked by the receiver output, and a line of three buf_1 cells that clocked the launch flop. A runt START could set the mark and die in the line. The slow ring then stayed at rest, the next STOP found the mark set and launched the fast ring alone, and the converter reported VALID with N_S = 0. The STOP launch flop was also the order arbiter, so near the order threshold its metastable clock-to-Q delay went straight into LAUNCH_F.

The fix has three parts:
- Each received edge now clocks one flop and nothing else, a one-shot (dfrtp_1) that is held until ARM falls. A runt either sets it to a full level, which both marks START and launches the slow ring, or leaves it clear.
- The order flop samples the START one-shot when the STOP one-shot fires and drives only the LAUNCH_F gate and the STOP re-arm. Both one-shots pass six buf_1 cells before their launch gates, and the order flop settles while the STOP edge is in the line. (A mutex has since taken the order flop's place, doc/failures/qualifier-late-order-decision.md.)
- The control catches both launches and sets VALID only when FIRE and both launches were seen.

The qualifier testbench (Qualifier, Results) sweeps runt heights and checks that each launches both rings or neither. The `abnormal` bench of the whole converter runs a runt START followed by a STOP and checks that VALID stays low and that the fast ring never runs without the slow ring.
