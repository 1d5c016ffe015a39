* ARCLO bench environment
* The operating-range targets sweep lo_cm, lo_amp, iref and clk_period with signoff's --at.
.param lo_cm=1.0 lo_amp=0.4 iref=50u clk_period=20n

* supply and reference
VDD vdd 0 DC {vdd} PWL(0 {vdd*(1-ramp)} {t_ramp} {vdd})
IREF vdd iref {iref}

* LO: antiphase sines around 1.0 V, 0.4 V peak a side, 50 ohm a side
VLOP lop_s 0 DC {lo_cm+lo_amp*lo_held} SIN({lo_cm+lo_amp*lo_held} {lo_amp*(1-lo_held)} 2.4G 0 0 0)
VLON lon_s 0 DC {lo_cm-lo_amp*lo_held} SIN({lo_cm-lo_amp*lo_held} {lo_amp*(1-lo_held)} 2.4G 0 0 180)
RLOP lop_s lop 50
RLON lon_s lon 50

* RF: antiphase tone at 0.9 V, 50 ohm a side
VRFP rfp_s 0 DC 0.9 SIN(0.9 {rf_amp} {rf_hz} 0 0 0)
VRFN rfn_s 0 DC 0.9 SIN(0.9 {rf_amp} {rf_hz} 0 0 180)
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

* calibration clock: 50 MHz, 100 ps edges, 50 ohm
VCLK clk_s 0 PULSE(0 {vdd} 5n 100p 100p {clk_period/2-100p} {clk_period})
RCLK clk_s clk 50

* controls: reset released at t_release, LOAD static, CODE_IN static after 10 ns
* With code_flip = 1 the code bits start inverted and settle at 10 ns. d_cosim keeps its last
* outputs across an ngspice reset and sends only changes, while its output nodes restart at 0, so
* every bit must change once after a reset.
VRST rst_s 0 PWL(0 0 {t_release} 0 {t_release+100p} {vdd})
RRST rst_s rst_n 50
VLOAD load_s 0 {load*vdd}
RLOAD load_s load 50
VCI5 ci5_s 0 PWL(0 {(ci5+code_flip-2*ci5*code_flip)*vdd} 10n {(ci5+code_flip-2*ci5*code_flip)*vdd} 10.1n {ci5*vdd})
VCI4 ci4_s 0 PWL(0 {(ci4+code_flip-2*ci4*code_flip)*vdd} 10n {(ci4+code_flip-2*ci4*code_flip)*vdd} 10.1n {ci4*vdd})
VCI3 ci3_s 0 PWL(0 {(ci3+code_flip-2*ci3*code_flip)*vdd} 10n {(ci3+code_flip-2*ci3*code_flip)*vdd} 10.1n {ci3*vdd})
VCI2 ci2_s 0 PWL(0 {(ci2+code_flip-2*ci2*code_flip)*vdd} 10n {(ci2+code_flip-2*ci2*code_flip)*vdd} 10.1n {ci2*vdd})
VCI1 ci1_s 0 PWL(0 {(ci1+code_flip-2*ci1*code_flip)*vdd} 10n {(ci1+code_flip-2*ci1*code_flip)*vdd} 10.1n {ci1*vdd})
VCI0 ci0_s 0 PWL(0 {(ci0+code_flip-2*ci0*code_flip)*vdd} 10n {(ci0+code_flip-2*ci0*code_flip)*vdd} 10.1n {ci0*vdd})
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
