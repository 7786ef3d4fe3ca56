# Decision offsets of the drawn arbiters left out of the model

## Failure

Finding D4 of the review of the drawn core asks for the node-to-decision offset of each position measured on the extracted core with fixed seeds, feeding the error model. A tool that finds the slow lead at which each position's decision flips, both on cuts of the extracted netlist (one arbiter on its two ring nodes, driven through stage chains and loaded as in the core) and on the whole extracted core, was written and run on a separate branch (`arbiter-offsets`, commits 12a5a7a to 853b34a), and is not in the project. The model bench therefore runs with every offset at zero, and the DNL figures of `signoff/pending` leave the offsets out.

## Cause

Cost. The model bench runs 45 times in CI, and its whole budget is the block runs of about three minutes a sample. A search on the whole core took 13 to 18 minutes a sample. On the cuts, one sample needed 6 to 8 transients at tt and 12 to 17 at ss_cold, each over the previous lap and the judged one (3.5 to 4.5 ns with a 10 ps step limit), several times the ten seconds of one core that a model call could spend. At ss_cold the decisions near the flip do not follow a logarithmic delay law, so the searches fall back to bisection there and need about twice the transients.

On the way three faults of the measurement itself were found and mended on that branch: a cut judged from rest flipped about 4 ps lower than the whole core, because in the ring each comparison follows the one a lap earlier and the arbiter is still recovering from it; a whole-core flip timed at the first lap depended on the launch, because the comparison before it is the launch wave; and at ss_cold a decision near a tie can outlast the grant window, so a comparison now counts as fast-first only when B_FIRST rises before either node falls. On the nominal extraction, with those mends, the seven positions flipped at +2.90 to +3.11 ps of slow lead at tt on the whole core (second lap, commit 177f5ff of that branch) and at +3.54 to +3.71 ps at ss_cold on the cuts (commit a0c5cfa). A common offset of this size moves t_0 and not the code widths; the spread that the DNL needs comes from mismatch, which was not run to the end.

## Status

Not fixed. The offsets stay out of the model and the `arbiter_offset` and `block_runs_extracted` items stay in `signoff/pending`. Two ways were named and not tried: run the cuts for fewer samples, or put breakpoints only around the judged edges and search with a wider bracket.
