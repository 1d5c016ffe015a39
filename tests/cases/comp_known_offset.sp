Behavioural comparator of known offset
.param vdd=1.8 offset_mv=3 rise_ns=2 fall_ns=1 high_level=1 idle_ua=1.8
.include ../../benches/comp_stimulus.inc

* decide at the falling clock edge
BDECIDE decision 0 V = (v(inp) - v(inn) - offset_mv * 1e-3) > 0 ? vdd : 0
BCLOCKBAR clockbar 0 V = vdd - v(clk)
AADC [decision clockbar] [ddecision dclock] adc
.model adc adc_bridge(in_low={0.49 * vdd} in_high={0.51 * vdd} rise_delay=1e-12 fall_delay=1e-12)
AFLOP ddecision dclock NULL NULL dcomp NULL flop
.model flop d_dff(clk_delay=1e-10 rise_delay={rise_ns * 1e-9} fall_delay={fall_ns * 1e-9} ic=0)
ADAC [dcomp] [comp] dac
.model dac dac_bridge(out_low=0 out_high={high_level * vdd} t_rise=100p t_fall=100p)
CCOMP comp 0 10f

* supply current, 10 uA more while enabled
BSUPPLY vdd 0 I = idle_ua * 1e-6 + 10e-6 * v(en) / vdd

.include ../../benches/comp_search.inc
.end
