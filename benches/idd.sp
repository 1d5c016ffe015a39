ARCLO supply current
* LO and calibration clock running, the search idle (reset held, code 32
* loaded) as after calibration. Mean over two clock periods, 96 LO periods.
.include ../top/arclo.spice
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done arclo

.save i(VDD)
.tran 10p 60n 0 20p
.meas tran isupply avg i(VDD) from=20n to=60n
.meas tran idd_ma param='-isupply*1e3'
.end
