ARCLO two-tone intermodulation on transistors
.include ../top/arclo_analog.spice
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* each tone's level: its differential source peak as power into 100 ohm, set per run with --at
.param tone_dbm=-27

* code 32 and the comparator idle
VC5 c5_s 0 {vdd}
VC4 c4_s 0 0
VC3 c3_s 0 0
VC2 c2_s 0 0
VC1 c1_s 0 0
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC4 c4_s c4 50
RC3 c3_s c3 50
RC2 c2_s c2 50
RC1 c1_s c1 50
RC0 c0_s c0 50
REN en_s en 50

* two antiphase tones at 2.410 and 2.411 GHz, 0.9 V, 50 ohm a side; the LO, supply and IF load
* (1 pF a side, 20 kohm across) are the environment's
* They drive the pins pinp and pinn; the environment's single-tone sources (rf_amp 0) drive nothing.
VTP1 tp_s tp_t DC 0.9 SIN(0.9 {sqrt(0.2 * pow(10, tone_dbm / 10)) / 2} 2.410G 0 0 0)
VTP2 tp_t 0 SIN(0 {sqrt(0.2 * pow(10, tone_dbm / 10)) / 2} 2.411G 0 0 0)
VTN1 tn_s tn_t DC 0.9 SIN(0.9 {sqrt(0.2 * pow(10, tone_dbm / 10)) / 2} 2.410G 0 0 180)
VTN2 tn_t 0 SIN(0 {sqrt(0.2 * pow(10, tone_dbm / 10)) / 2} 2.411G 0 0 180)
RTP tp_s pinp 50
RTN tn_s pinn 50

XDUT vdd 0 pinp pinn lop lon ifp ifn iref clk en c5 c4 c3 c2 c1 c0 comp arclo_analog

* run length, time step limit and reltol, each a parameter for the convergence runs
* The post reads 0.5 to 1.5 us and the same window 100 ns earlier. At tt, -27 dBm, the
* intercepts moved 0.3 dB as the window's start went from 200 to 400 ns and under 0.02 dB from
* 400 to 600 ns. Against reltol 1e-4 and 10 ps, reltol 1e-5 moved them 0.007 dB and a 5 ps step
* 0.009 dB there (0.2 to 1.2 us), and 0.010 and 0.009 dB at ff_hot, -27 dBm, the smallest
* products (0.5 to 1.5 us).
.param t_stop=1.5u max_step=10p tran_reltol=1e-4
.csparam t_stop={t_stop}
.csparam max_step={max_step}
.csparam tran_reltol={tran_reltol}

.control
option reltol = $&tran_reltol
save v(ifp) v(ifn) v(pinp) v(pinn)
tran 10p $&t_stop 0 $&max_step
let ifd = v(ifp) - v(ifn)
let rfd = v(pinp) - v(pinn)
wrdata twotone.txt ifd rfd
.endc
.end
