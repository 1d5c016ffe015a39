Switching efficiency from a DC current
======================================

The quad's switching efficiency was first read from a DC difference current
(the pair's gates held 20 mV apart, the IF clamped, the LO running) as the LO
frequency's fundamental of the IF current against the 4/pi of a square wave.
It came out 1.21 at tt, schematic, and 1.08 in phase with the LO: more than an
ideal switch can give.

The clamp currents held spikes of 170 uA at each crossing besides the switched
60 uA. The quad's LO-driven charge currents depend on which device carries the
larger current, so they flow at the LO frequency too and add to the
fundamental, while they put nothing at the IF of a real RF input. An RF tone on
the gates at 2.45 GHz, read at the 50 MHz IF, gave 0.948.

Fix: benches/model_quad.sp drives the pair's gates with a 2.45 GHz tone of
5 mV a side and reads the 50 MHz IF current in the clamps. That conversion, over
(2/pi) times the pair's DC transconductance, sets the model's k_rf; the tanh
edge comes from a DC steering sweep of the LO with the gates held apart.
