Replica loop gain read through a loaded break
=============================================

The replica bench broke the loop with a series source between the amplifier's
output and VLG and took T = -v(ampo)/v(vlg). That ratio is the loop gain only
where the impedance into the gates on VLG is far above the amplifier's output
impedance. With nine load gates (45 um^2) on VLG it is not: the ratio dipped to
-8.6 dB at 25 MHz and rose again to +26 dB at 10 GHz at ff_hot, and the margin
read 9 to 52 deg high (110 deg printed at ss_cold, 57.8 deg true).

Fix: the bench injects a voltage and then a current at the same break, and
the post forms T = (Tv Ti - 1) / (Tv + Ti + 2) (tools/measure.py,
double_injection and replica_loop, tested on a loop with a known loaded
answer). phase_margin now refuses a loop gain that rises above 1 again after
its crossing, which is how the old reading shows itself.
