Two-tone window before the IF had settled
=========================================

The transistor two-tone deck first read 0.2 to 1.2 us. At tt, -27 dBm a tone,
the same window 100 ns earlier moved the 9 MHz intercept 0.58 dB, and over a
1.6 us record the intercepts read -4.54 and -4.31 dBm (9 and 12 MHz) from 200 ns
against -4.25 and -4.28 dBm from 400 ns; from 400 to 600 ns they moved under
0.02 dB.

Cause: the run starts from the operating point with the LO at its common mode
and both tones at full level, and something slower than the IF's own pole
settles over some 300 ns; which node (tail source, gate bias, replica loop) was
not isolated.

Fix: the window is 0.5 to 1.5 us, and each run prints settle_shift_db, the
largest move of an intercept when the window starts 100 ns earlier: 0.002 to
0.029 dB over the four corners and both levels.
