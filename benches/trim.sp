ARCLO trim DAC sweep
* Run 1: quad held, LOAD high; CODE_IN counts 0 to 63, one code each 50 ns, from clock-like bit
* sources. Run 2: the LO running, code 0 and then code 63. The post reads the IF difference at
* each slot's end in run 1, and scales run 1's span and steps by run 2's span over run 1's.
.include ../top/arclo.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0 slot=50n counting=1
.include environment.inc

* code bits: bit k toggles every 2^k slots while counting
VB5 b5 s5 PULSE(0 {vdd*counting} {32*slot} 100p 100p {32*slot-100p} {64*slot})
VB4 b4 s4 PULSE(0 {vdd*counting} {16*slot} 100p 100p {16*slot-100p} {32*slot})
VB3 b3 s3 PULSE(0 {vdd*counting} {8*slot} 100p 100p {8*slot-100p} {16*slot})
VB2 b2 s2 PULSE(0 {vdd*counting} {4*slot} 100p 100p {4*slot-100p} {8*slot})
VB1 b1 s1 PULSE(0 {vdd*counting} {2*slot} 100p 100p {2*slot-100p} {4*slot})
VB0 b0 s0 PULSE(0 {vdd*counting} {slot} 100p 100p {slot-100p} {2*slot})

* code bits otherwise: code 0, then code 63 from 65 ns
VS5 s5 0 PWL(0 0 65n 0 65.1n {vdd*(1-counting)})
VS4 s4 0 PWL(0 0 65n 0 65.1n {vdd*(1-counting)})
VS3 s3 0 PWL(0 0 65n 0 65.1n {vdd*(1-counting)})
VS2 s2 0 PWL(0 0 65n 0 65.1n {vdd*(1-counting)})
VS1 s1 0 PWL(0 0 65n 0 65.1n {vdd*(1-counting)})
VS0 s0 0 PWL(0 0 65n 0 65.1n {vdd*(1-counting)})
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

* run 2: the LO running, codes 0 and 63
* With the LO running, both devices of a quad pair conduct at each crossing and join IFP to IFN,
* so the step in operation is 0.74 to 0.83 of the held step. The IF settles from the LO's start
* by 45 ns and from a code step within 30 ns; each window holds 48 LO periods.
alterparam lo_held=0
alterparam counting=0
reset
save v(ifp) v(ifn)
tran 10p 115n 0 20p
let ifd = v(ifp) - v(ifn)
wrdata running.txt ifd
.endc
.end
