# cmlbuf: the tail was in triode with an 8 um input pair

Seen: the first cut (input pair 2 x 4 um lvt) drew 1.33 mA instead of the mirrored 1.6 mA; the tail node
sat at 0.12 V at the balanced point (benches/blocks/cmlbuf_tran.sp, tt).

Cause: at 0.8 mA a side the 8 um pair needed 0.83 V of Vgs from a 0.95 V input common mode.

Fix: 16 um pair (4 x 4 um): tail node 0.35 V (tt) and 0.29 V (slow), 1.55 mA. Cost: the input
capacitance rose from 12 to about 20 fF a side (benches/blocks/cmlbuf_cin.sp).
