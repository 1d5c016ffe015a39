ARCLO transistor conversion gain for the model comparison
.include header.spice
.include cells.spice
.include ../top/arclo_analog.spice
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=5m rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* as the gain bench, at ngspice's default tolerance
.option reltol=1e-3

* code 32 and the comparator idle
* The search's code moves the IF offset only, so the mid code stands in for it here.
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 comp arclo_analog

.control
* KLU: the same figures as Sparse (cal and gain at tt) in about 10% less time
option klu
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 250n 0 10p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata gain.txt ifd rfd
.endc
.end
