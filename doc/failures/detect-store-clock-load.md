# False coincidence from unequal store-clock loads

The lapsweep bench at ss_cold (schematic, code 6, LSB 19.4 ps) read 1.2475 ns as 1.882 ns, 32.8 LSB high, and the ring-node edges showed no coincidence before FIRE. A rerun that saved the arbiter grants and the decision registers showed the decisions turning from fast-first to slow-first as the slow lead shrank through the grant-transfer point, in the order 1, 5, 0, 2, 4, 6 and then 3 a lap late. Decision 3 stored fast-first while decision 1, the comparison before it, stored slow-first, so C_3 fired.

Cause: decision 3 is stored on fast tap 0, which also drove the lap-counter clock gates and inverter. The extra load delayed that store clock by more than an LSB of lead, so its slow-first threshold sat apart from the others'. The arbiter's grant transfer at ss_cold takes about 460 ps from a falling input to the new grant, close to the 4 t_f store delay, so the decision there depends on the store clock's exact timing. The seen flops on taps 1 and 3 loaded the store clocks of decisions 4 and 6 in the same way, by less.

Fix: each tap net now has a second driver, and the node-0 ones feed the lap counters (CS0, CF0), so the store clocks carry only the detect load. Inside the detect block every buffered tap carries one more flop clock pin, matching the seen flops on taps 1 and 3.
