* Comparator stimulus
.param vcm=1.05 vfirst_mv=0 vsecond_mv=0 enable=1

* supply
VDD vdd 0 {vdd}

* mixer IF nodes
* The input steps 4 ns after the first clock fall, once the first decision is made, and settles over
* four time constants before the second.
VINP inpsource 0 PULSE({vcm + vfirst_mv * 0.5e-3} {vcm + vsecond_mv * 0.5e-3} 14n 100p 100p 1 2)
VINN innsource 0 PULSE({vcm - vfirst_mv * 0.5e-3} {vcm - vsecond_mv * 0.5e-3} 14n 100p 100p 1 2)
RINP inpsource inp 4k
RINN innsource inn 4k
CINP inp 0 1p
CINN inn 0 1p

* calibration clock, falling at 10 ns and 30 ns
VCLK clksource 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
RCLK clksource clk 50

* search enable from a logic output
VEN ensource 0 PULSE(0 {enable * vdd} 2n 100p 100p 1 2)
REN ensource en 1k
