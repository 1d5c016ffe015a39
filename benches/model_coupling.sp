ARCLO model blocks: coupling from the RF pins to the pair's gates
.include header.spice
.include cells.spice
.include ../top/arclo_analog.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* code 32 and the comparator idle
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 comp arclo_analog

.control
* drive the pins in antiphase at the tone's frequency
op
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 1 2.41G 2.41G
let ratio = mag((v(xdut.rfgp) - v(xdut.rfgn)) / (v(rfp) - v(rfn)))
echo "coupling_ratio = $&ratio"
.endc
.end
