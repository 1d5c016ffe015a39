Behavioural comparator of known offset
.param vdd=1.8 offset_mv=3 rise_ns=2 fall_ns=1 high_level=1 low_level=0 idle_ua=1.8
.param dp_above_mv=300 dp_below_mv=200 dn_over_mv=100
.include ../../benches/comp_stimulus.inc

* comparator with the bench's node names
Xcomp vdd inp inn clk comp standin
CCOMP comp 0 10f

.subckt standin vdd inp inn clk comp

* decide at the falling clock edge
BDECIDE decision 0 V = (v(inp) - v(inn) - offset_mv * 1e-3) > 0 ? vdd : 0
BCLOCKBAR clockbar 0 V = vdd - v(clk)
AADC [decision clockbar] [ddecision dclock] adc
.model adc adc_bridge(in_low={0.49 * vdd} in_high={0.51 * vdd} rise_delay=1e-12 fall_delay=1e-12)
AFLOP ddecision dclock NULL NULL dcomp NULL flop
.model flop d_dff(clk_delay=1e-10 rise_delay={rise_ns * 1e-9} fall_delay={fall_ns * 1e-9} ic=0)
ADAC [dcomp] [comp] dac
.model dac dac_bridge(out_low={low_level * vdd} out_high={high_level * vdd} t_rise=100p t_fall=100p)

* drain nodes
* Each rises above the supply for 0.2 ns after the second clock fall, dp by an amount that depends on
* the side of the trip point, so the two timed runs see different overshoots.
VWINDOW window 0 PULSE(0 1 30.2n 50p 50p 200p 20n)
BDP dp vdd V = v(window) * ((v(inp) - v(inn) - offset_mv * 1e-3) > 0 ? dp_above_mv : dp_below_mv) * 1e-3
BDN dn vdd V = v(window) * dn_over_mv * 1e-3
.ends

* supply current, 10 uA more while enabled
BSUPPLY vdd 0 I = idle_ua * 1e-6 + 10e-6 * v(en) / vdd

.include ../../benches/comp_search.inc
.end
