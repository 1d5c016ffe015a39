Reset held from time zero in the search bench
=============================================

Cause: the first search bench declared RST_N low from time zero, so no falling
edge occurred and the flip-flops with asynchronous reset stayed unknown until
the first clock edge.

Fix: the benches assert reset with a real edge, and the reset test also applies
reset with the clock stopped.
