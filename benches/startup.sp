ARCLO start-up
* The supply rises from 0 to vdd in 100 ns with the quad held and the search in
* reset. IREF flows at its full value from t = 0, before the supply rises. The
* post finds when the IF common mode stays within 10 mV of its final value, and
* that value.
.include ../top/arclo.spice
.param ramp=1 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=0
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done arclo

.control
save v(ifp) v(ifn) v(xdut.vlg) v(xdut.xcore.src)
tran 100p 1600n 0 1n
let cm = (v(ifp) + v(ifn)) / 2
wrdata startup.txt cm
let last = length(cm) - 1
let vlg_end = v(xdut.vlg)[last]
let tail_vds = v(xdut.xcore.src)[last]
echo "vlg_end_v = $&vlg_end"
echo "tail_vds_v = $&tail_vds"
.endc
.end
