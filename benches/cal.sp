ARCLO calibration from power-up
.include ../top/arclo.spice
.param ramp=1 t_ramp=100n lo_held=0 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1100n load=0
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* relax the run's tolerance to ngspice's default
* At reltol 1e-3 the code, the release-to-done time and both offsets agreed with 1e-4 within
* 3 uV at tt, sample 1, in 40% of the CPU time.
.option reltol=1e-3

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done arclo

.control
save v(ifp) v(ifn) v(done) v(vdd)

* run 1: power-up and search
* The supply ramps over 100 ns with the LO running and reset is released 1 us later, as the pin
* table asks. A 30 ps step limit gave the same code and offset as 20 ps at tt (0.502 mV both).
* KLU: the same figures as Sparse (cal and gain at tt) in about 10% less time
option klu
tran 10p 1440n 0 30p
let ifd = v(ifp) - v(ifn)
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
meas tran v32 avg ifd from=1080n to=1100n
meas tran vafter avg ifd from=1400n to=1420n
if tdone gt 0
  let cal = (tdone - 1100e-9) * 1e9
  echo "cal_ns = $&cal"
  if tdone lt 1400e-9
    let after = abs(vafter) * 1e3
    echo "offset_mv = $&after"
  end
end

* run 2: code 31 loaded, reset held
alterparam ramp=0
alterparam t_release=1
alterparam load=1
alterparam code_flip=1
alterparam ci4=1
alterparam ci3=1
alterparam ci2=1
alterparam ci1=1
alterparam ci0=1
reset
save v(ifp) v(ifn)
tran 10p 100n 0 20p
let ifd = v(ifp) - v(ifn)
meas tran v31 avg ifd from=80n to=100n
let pre = (v31 + tran1.v32) / 2 * 1e3
echo "offset_pre_mv = $&pre"
.endc
.end
