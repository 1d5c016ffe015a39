ARCLO calibration search in co-simulation around the model
* The corner, the model card, top/arclo_logic.spice with the project root and library written in,
* and the case's schedule come from the run folder, where tools/logic_bench.py writes them.
.include header.spice
.include model_card.inc
.include arclo_logic.spice
.include logic_case.inc

* supply
VDD vdd 0 {vdd}

* LO: antiphase sines around 1.0 V, 0.4 V peak a side, 50 ohm a side
VLOP lop_s 0 SIN(1.0 0.4 2.4G 0 0 0)
VLON lon_s 0 SIN(1.0 0.4 2.4G 0 0 180)
RLOP lop_s lop 50
RLON lon_s lon 50

* RF held at its bias, 50 ohm a side
VRF rf_s 0 0.9
RRFP rf_s rfp 50
RRFN rf_s rfn 50

* calibration clock: 50 MHz, 100 ps edges, 50 ohm, rising edges from 10 ns
VCLK clk_s 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK clk_s clk 50

* reset: held from power-up, released, asserted again, released again
* The common environment releases reset once and holds LOAD static, so this bench drives its own.
VRST rst_s 0 PWL(0 0 {release_1} 0 {release_1+100p} {vdd}
+ {reset_2} {vdd} {reset_2+100p} 0 {release_2} 0 {release_2+100p} {vdd})
RRST rst_s rst_n 50

* LOAD: one pulse in reset, one after the first search
VLOAD load_s 0 PWL(0 0 {load_1} 0 {load_1+100p} {vdd} {unload_1} {vdd} {unload_1+100p} 0
+ {load_2} 0 {load_2+100p} {vdd} {unload_2} {vdd} {unload_2+100p} 0)
RLOAD load_s load 50

* CODE_IN: the first value, its complement halfway through each LOAD pulse, the first again between
VCI5 ci5_s 0 PWL(0 {ci5*vdd} {flip_1} {ci5*vdd} {flip_1+100p} {(1-ci5)*vdd}
+ {back_2} {(1-ci5)*vdd} {back_2+100p} {ci5*vdd} {flip_2} {ci5*vdd} {flip_2+100p} {(1-ci5)*vdd})
VCI4 ci4_s 0 PWL(0 {ci4*vdd} {flip_1} {ci4*vdd} {flip_1+100p} {(1-ci4)*vdd}
+ {back_2} {(1-ci4)*vdd} {back_2+100p} {ci4*vdd} {flip_2} {ci4*vdd} {flip_2+100p} {(1-ci4)*vdd})
VCI3 ci3_s 0 PWL(0 {ci3*vdd} {flip_1} {ci3*vdd} {flip_1+100p} {(1-ci3)*vdd}
+ {back_2} {(1-ci3)*vdd} {back_2+100p} {ci3*vdd} {flip_2} {ci3*vdd} {flip_2+100p} {(1-ci3)*vdd})
VCI2 ci2_s 0 PWL(0 {ci2*vdd} {flip_1} {ci2*vdd} {flip_1+100p} {(1-ci2)*vdd}
+ {back_2} {(1-ci2)*vdd} {back_2+100p} {ci2*vdd} {flip_2} {ci2*vdd} {flip_2+100p} {(1-ci2)*vdd})
VCI1 ci1_s 0 PWL(0 {ci1*vdd} {flip_1} {ci1*vdd} {flip_1+100p} {(1-ci1)*vdd}
+ {back_2} {(1-ci1)*vdd} {back_2+100p} {ci1*vdd} {flip_2} {ci1*vdd} {flip_2+100p} {(1-ci1)*vdd})
VCI0 ci0_s 0 PWL(0 {ci0*vdd} {flip_1} {ci0*vdd} {flip_1+100p} {(1-ci0)*vdd}
+ {back_2} {(1-ci0)*vdd} {back_2+100p} {ci0*vdd} {flip_2} {ci0*vdd} {flip_2+100p} {(1-ci0)*vdd})
RCI5 ci5_s ci5 50
RCI4 ci4_s ci4 50
RCI3 ci3_s ci3 50
RCI2 ci2_s ci2 50
RCI1 ci1_s ci1 50
RCI0 ci0_s ci0 50

* IF load: 1 pF a side, 20 kohm across
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 20k

* mixer model, its code bits from the search
NDUT vdd 0 rfp rfn lop lon ifp ifn code5 code4 code3 code2 code1 code0 comp arclo_mixer_fit

* search logic
Xlogic vdd 0 clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0 comp
+ code5 code4 code3 code2 code1 code0 done comp_en arclo_logic

.control
save v(clk) v(rst_n) v(load) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(done) v(comp_en) v(ifp) v(ifn)

* run both searches
* With the RF at its bias the model's IF carries no LO product, so the step is limited only to
* resolve the IF settling (a 4.6 ns pole) and the 100 ps logic edges. A 10 ps limit gave the same
* codes, residuals within 0.2 uV and DONE times within 50 ps, in four times the CPU time.
tran 10p 860n 0 100p

* write the record
let ifd = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(rst_n) v(load) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(done) v(comp_en) ifd
.endc
.end
