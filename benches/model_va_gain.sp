ARCLO model conversion gain
.include header.spice
.include model_card.inc
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=5m rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* as the transistor run, at ngspice's default tolerance
.option reltol=1e-3

* code 32 and the comparator's output loaded as on the block
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
CCOMP comp 0 10f

NDUT vdd 0 rfp rfn lop lon ifp ifn c5 c0 c0 c0 c0 c0 comp arclo_mixer_fit

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 250n 0 10p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata model_gain.txt ifd rfd
.endc
.end
