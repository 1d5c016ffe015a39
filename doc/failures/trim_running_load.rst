Trim span short with the LO running
===================================

The trim bench held the quad. With the LO running, both devices of a quad pair
conduct at each crossing and join IFP to IFN, so the IF resistance is 0.72 to
0.85 of the held value, and the span in operation at 1.62 V was 25.1 mV at
ff_hot (logic bench at vdd=1.62 and trim at --samples 0, 92 DAC units).

Three tries: 72 master units alone brought the span to 31.2 mV but the largest
step with mismatch to 1.60 mV (ss_cold, 1.98 V, sample 2); 1.2/22.8 um units
have no model bin; 1.05/20 um units everywhere took start-up to 973 ns at
ss_cold, from the gate load on VBP.

Fix: 72 master units and 1.05/20 um units in the DAC and the master, the
replica's units left at 0.6/11.4 um, and the trim bench judging its rows with
the LO running (span 31.10 mV, step 1.472 mV, start-up 793 ns in CI at 3b228a3).
