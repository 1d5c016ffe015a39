Two-tone level 30 dB under its setting
======================================

The first transistor two-tone run (tt, tone_dbm -27, 1.2 us) measured each tone
at -57.2 dBm at the pins. The products sat at -117 dBV, 1.4 uV, where the window
100 ns earlier moved the intercept 3.9 dB, and the figure read -22.6 dBm.

Cause: the source amplitude took the milliwatt twice, sqrt(0.2m * 10^(P/10))
where the peak is sqrt(2 * 100 ohm * 1 mW * 10^(P/10)) = sqrt(0.2 * 10^(P/10)).

Fix: the deck's tones use sqrt(0.2 * 10^(P/10)) / 2 a side. The intercept takes
its level from the tones measured at the pins, never from the setting, and the
record prints that level beside each figure.
