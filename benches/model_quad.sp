ARCLO model blocks: switching quad, LO running
.include header.spice
.include cells.spice
.include model_bias.inc
.include ../top/arclo_cshort.spice
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* code 32 and the comparator idle
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

* the pair as the quad's current source: 5 mV a side at 2.45 GHz on the gates
* A DC difference current read at the LO frequency overstates the switching by 15%, because the
* quad's LO-driven charge currents flow at that frequency too; an RF current read at the IF does not.
VACP rfp_g 0 DC {drive} SIN({drive} 5m 2.45G 0 0 0)
VACN rfn_g 0 DC {drive} SIN({drive} 5m 2.45G 0 0 180)
RGP rfp_g rfpin 50
RGN rfn_g rfnin 50

* IF nodes clamped at their free levels with the quad held
VCLP ifp_c 0 DC {clamp_p}
VCLN ifn_c 0 DC {clamp_n}
RCLP ifp ifp_c 1m
RCLN ifn ifn_c 1m

XDUT vdd 0 rfpin rfnin lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 vg arclo_cshort

.control
save i(vclp) i(vcln) v(rfpin) v(rfnin)
tran 10p 25n 0 10p
let current = i(vclp) - i(vcln)
let gate = v(rfpin) - v(rfnin)
wrdata quad.txt current gate
.endc
.end
