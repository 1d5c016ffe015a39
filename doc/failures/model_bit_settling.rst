Running DAC bit levels after the LO's start
===========================================

The first model load deck to take the DAC's bit currents with the LO running
read code 0 first, 35 ns after the LO's start, then codes 1 to 16 (27 ns each),
then code 32 with the test current. Bit 0 came out at 0.1540 uA against
0.1509 uA from a run with 70 and 60 ns waits (2.1% high; tt, 1.8 V, nominal):
code 0 sat 35 uV off its settled level.

Cause: at the LO's start the IF level moves most where the DAC is most
unbalanced, and code 0 is the extreme; its error enters every bit, and bit 0's
level difference is only 1.2 mV.

Fix: benches/model_load.sp reads the load at code 32 first, where the level
moves least at the LO's start, then stops the test current and steps down the
bits, 16, 8, 4, 2, 1, 0, each jump no larger than the level difference it
measures (40 ns after the first, 30 ns after each other). Against 80 and 60 ns
waits every bit current agrees within 0.2% (tt, 1.8 V, nominal), and within
0.1% of the held bits over the held resistance.
