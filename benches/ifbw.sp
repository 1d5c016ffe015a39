ARCLO IF bandwidth
* Quad held, coupling capacitors shorted: the pair's gates are driven through
* 50 ohm from sources that sit at the gate bias VG. The post finds the -3 dB
* point of the IF difference against its value at 100 kHz.
.include ../top/arclo_cshort.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* code 32 and the comparator idle, as the search leaves them in reset
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

* RF drive at VG instead of the environment's 0.9 V
EGP gp 0 vg 0 1
EGN gn 0 vg 0 1
VACP gp rfp_g DC 0 AC 0.5
VACN gn rfn_g DC 0 AC -0.5
RGP rfp_g rfpin 50
RGN rfn_g rfnin 50

XDUT vdd 0 rfpin rfnin lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 vg arclo_cshort

.control
ac dec 40 10k 2G
let ifd = v(ifp) - v(ifn)
wrdata ifbw.txt ifd
.endc
.end
