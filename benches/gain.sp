ARCLO conversion gain after calibration
.include ../top/arclo.spice
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=60n load=0
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* relax the run's tolerance to ngspice's default
* At reltol 1e-3 the gain agreed with 1e-4 within 0.001 dB at ff_hot in 60% of the CPU time.
.option reltol=1e-3

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done arclo

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

* run 1: the search
* KLU: the same figures as Sparse (cal and gain at tt) in about 10% less time
option klu
tran 10p 400n 0 30p
let half = v(vdd)[0] / 2
let last = length(v(done)) - 1
let level = v(done)[last]
let done1 = level gt half
let level = v(code5)[last]
let b5 = level gt half
let level = v(code4)[last]
let b4 = level gt half
let level = v(code3)[last]
let b3 = level gt half
let level = v(code2)[last]
let b2 = level gt half
let level = v(code1)[last]
let b1 = level gt half
let level = v(code0)[last]
let b0 = level gt half
let code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
echo "search_done = $&done1"
echo "search_code = $&code"

* run 2: the code loaded, a 2.41 GHz tone of 5 mV a side
* The post takes the 10 MHz IF amplitude over two IF periods against the RF pin tone.
alterparam load=1
alterparam code_flip=1
alterparam t_release=1
alterparam rf_amp=5m
alterparam ci5=$&b5
alterparam ci4=$&b4
alterparam ci3=$&b3
alterparam ci2=$&b2
alterparam ci1=$&b1
alterparam ci0=$&b0
reset
save v(ifp) v(ifn) v(rfp) v(rfn) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.src)
tran 10p 250n 0 10p

* least V_DS of the pair over the window, at the LO crossings
let pair_vds = v(xdut.xcore.dp) - v(xdut.xcore.src)
let pair_vds_n = v(xdut.xcore.dn) - v(xdut.xcore.src)
meas tran vds_p min pair_vds from=50n to=250n > /dev/null
meas tran vds_n min pair_vds_n from=50n to=250n > /dev/null
let pair_vds_min = vds_p
if vds_n lt vds_p
  let pair_vds_min = vds_n
end
echo "pair_vds_min_v = $&pair_vds_min"
let last = length(v(code0)) - 1
let half = tran1.half
let level = v(code5)[last]
let c5 = level gt half
let level = v(code4)[last]
let c4 = level gt half
let level = v(code3)[last]
let c3 = level gt half
let level = v(code2)[last]
let c2 = level gt half
let level = v(code1)[last]
let c1 = level gt half
let level = v(code0)[last]
let c0 = level gt half
let loaded = 32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
echo "loaded_code = $&loaded"
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata gain.txt ifd rfd
.endc
.end
