ARCLO trim DAC sweep
* Quad held, LOAD high; CODE_IN counts 0 to 63, one code each 50 ns, from
* clock-like bit sources. The post reads the IF difference at each slot's end.
.include ../top/arclo.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0 slot=50n
.include environment.inc

* code bits: bit k toggles every 2^k slots
VB5 b5 0 PULSE(0 {vdd} {32*slot} 100p 100p {32*slot-100p} {64*slot})
VB4 b4 0 PULSE(0 {vdd} {16*slot} 100p 100p {16*slot-100p} {32*slot})
VB3 b3 0 PULSE(0 {vdd} {8*slot} 100p 100p {8*slot-100p} {16*slot})
VB2 b2 0 PULSE(0 {vdd} {4*slot} 100p 100p {4*slot-100p} {8*slot})
VB1 b1 0 PULSE(0 {vdd} {2*slot} 100p 100p {2*slot-100p} {4*slot})
VB0 b0 0 PULSE(0 {vdd} {slot} 100p 100p {slot-100p} {2*slot})
RB5 b5 cb5 50
RB4 b4 cb4 50
RB3 b3 cb3 50
RB2 b2 cb2 50
RB1 b1 cb1 50
RB0 b0 cb0 50

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk rst_n load cb5 cb4 cb3 cb2 cb1 cb0
+ code5 code4 code3 code2 code1 code0 done arclo

.control
save v(ifp) v(ifn)
tran 100p 3200n 0 1n
let ifd = v(ifp) - v(ifn)
wrdata trim.txt ifd
.endc
.end
