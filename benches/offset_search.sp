ARCLO search on the model after the offset sample
* The model card holds the sample's load, pre-trim offset and comparator offset; arclo_logic.spice
* is the co-simulated search with $ROOT written out, both in the run folder.
.include header.spice
.include model_card.inc
.include arclo_logic.spice
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=30n load=0
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* mixer model and the search
NDUT vdd 0 rfp rfn lop lon ifp ifn c5 c4 c3 c2 c1 c0 comp arclo_mixer_fit
Xlogic vdd 0 clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0 comp
+ c5 c4 c3 c2 c1 c0 done comp_en arclo_logic

* DONE rises 14 clock periods after release, near 305 ns at 50 MHz; the reader then waits 40 ns
* and averages 48 LO periods. Only the record from two periods before DONE on is kept, near 1 MB.
.csparam t_release={t_release} clk_period={clk_period}

.control
save v(ifp) v(ifn) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* run the search past its window
let keep = t_release + 12 * clk_period
let stop = t_release + 14 * clk_period + 80n
tran 10p $&stop $&keep 20p
let ifd = v(ifp) - v(ifn)
let done = v(done)
let code5 = v(c5)
let code4 = v(c4)
let code3 = v(c3)
let code2 = v(c2)
let code1 = v(c1)
let code0 = v(c0)
wrdata search.txt ifd done code5 code4 code3 code2 code1 code0
.endc
.end
