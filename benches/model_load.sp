ARCLO model blocks: input coupling, trim DAC bits, IF load and offset
.include header.spice
.include cells.spice
.include ../top/arclo_analog.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0 if_test=2u
.include environment.inc
.include load_mode.inc
.csparam running_bits_v = {running_bits}

* running timing: code 32 and the test current from the LO's start, the load read over one
* period of the test current; the test current then stops and codes 16, 8, 4, 2, 1 and 0
* follow, each a settling time and a window
* Both test sources keep the phase of sin(2 pi f t): they start at whole periods of 25 ns. The IF
* settles from the LO's start within 45 ns: started from 1.0 V a side, a window of 20 to 45 ns read
* the offset up to 79 uV and r_out 2% low. Against waits of 80 and 60 ns every bit current agrees
* within 0.2% (tt, 1.8 V).
.param t_load=45n t_test_stop=75n t_first=40n t_bit=30n t_window=5n
.param t_code16={t_test_stop} t_code8={t_code16+t_first+t_window} t_code4={t_code8+t_bit+t_window}
.param t_code2={t_code4+t_bit+t_window} t_code1={t_code2+t_bit+t_window} t_code0={t_code1+t_bit+t_window}
.param t_end={t_code0+t_bit+t_window}
.csparam lo_cm_v = {lo_cm}
.csparam lo_amp_v = {lo_amp}
.csparam t_load_v = {t_load}
.csparam t_window_v = {t_window}
.csparam t_code8_v = {t_code8}
.csparam t_code4_v = {t_code4}
.csparam t_code2_v = {t_code2}
.csparam t_code1_v = {t_code1}
.csparam t_code0_v = {t_code0}
.csparam t_end_v = {t_end}

* code 32 at DC and the comparator idle; the running codes as above
VC5 c5_s 0 DC {vdd} PWL(0 {vdd} {t_code16} {vdd} {t_code16+100p} 0)
VC4 c4_s 0 DC 0 PWL(0 0 {t_code16} 0 {t_code16+100p} {vdd} {t_code8} {vdd} {t_code8+100p} 0)
VC3 c3_s 0 DC 0 PWL(0 0 {t_code8} 0 {t_code8+100p} {vdd} {t_code4} {vdd} {t_code4+100p} 0)
VC2 c2_s 0 DC 0 PWL(0 0 {t_code4} 0 {t_code4+100p} {vdd} {t_code2} {vdd} {t_code2+100p} 0)
VC1 c1_s 0 DC 0 PWL(0 0 {t_code2} 0 {t_code2+100p} {vdd} {t_code1} {vdd} {t_code1+100p} 0)
VC0 c0_s 0 DC 0 PWL(0 0 {t_code1} 0 {t_code1+100p} {vdd} {t_code0} {vdd} {t_code0+100p} 0)
VEN en_s 0 0
RC5 c5_s c5 50
RC4 c4_s c4 50
RC3 c3_s c3 50
RC2 c2_s c2 50
RC1 c1_s c1 50
RC0 c0_s c0 50
REN en_s en 50

* relax the run's tolerance to ngspice's default
* With a 20 ps step limit as well, the offset moved 11 uV, r_out 0.06% and the step 0.04% at tt,
* sample 1, in 45% of the CPU time.
.option reltol=1e-3

* test current into IFP and out of IFN in the running run, cancelled from t_test_stop
IINJ ifn ifp DC 0 AC 0 SIN(0 {if_test} 40meg 0 0 0)
ISTOP ifn ifp DC 0 AC 0 SIN(0 {if_test} 40meg {t_test_stop} 0 180)

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk en c5 c4 c3 c2 c1 c0 comp arclo_analog

.control
* held IF levels at code 32, code 0 and each bit alone
op
let common = (v(ifp) + v(ifn)) / 2
let difference = v(ifp) - v(ifn)
echo "if_common_v = $&common"
echo "if_code32_v = $&difference"
alter vc5 dc = 0
op
let difference = v(ifp) - v(ifn)
echo "if_code0_v = $&difference"
alter vc0 dc = {vdd}
op
let difference = v(ifp) - v(ifn)
echo "if_code1_v = $&difference"
alter vc0 dc = 0
alter vc1 dc = {vdd}
op
let difference = v(ifp) - v(ifn)
echo "if_code2_v = $&difference"
alter vc1 dc = 0
alter vc2 dc = {vdd}
op
let difference = v(ifp) - v(ifn)
echo "if_code4_v = $&difference"
alter vc2 dc = 0
alter vc3 dc = {vdd}
op
let difference = v(ifp) - v(ifn)
echo "if_code8_v = $&difference"
alter vc3 dc = 0
alter vc4 dc = {vdd}
op
let difference = v(ifp) - v(ifn)
echo "if_code16_v = $&difference"
alter vc4 dc = 0
alter vc5 dc = {vdd}

* coupling from the RF pins to the pair's gates
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 1 2.41G 2.41G
let ratio = mag((v(xdut.rfgp) - v(xdut.rfgn)) / (v(rfp) - v(rfn)))
echo "coupling_ratio = $&ratio"
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0

* held resistance at DC, bench load included
alter @iinj[acmag] = 1
ac lin 1 100k 100k
let resistance = real(v(ifp) - v(ifn))
echo "if_held_ohm = $&resistance"
alter @iinj[acmag] = 0

* IF load, offset and DAC levels with the LO running: one transient
* At each LO crossing both devices of a quad pair conduct and join IFP to IFN, so the IF
* resistance with the LO running is 25% below the held value: the load, and the bit currents
* over it, are taken here. The mean over the test current's period is the level at code 32; each
* other level is the mean of whole LO periods.
let window_stop = t_load_v + 25e-9
echo "load_start = $&t_load_v"
echo "load_stop = $&window_stop"
let window_stop = t_code8_v
let window_start = window_stop - t_window_v
echo "level_start_16 = $&window_start"
echo "level_stop_16 = $&window_stop"
let window_stop = t_code4_v
let window_start = window_stop - t_window_v
echo "level_start_8 = $&window_start"
echo "level_stop_8 = $&window_stop"
let window_stop = t_code2_v
let window_start = window_stop - t_window_v
echo "level_start_4 = $&window_start"
echo "level_stop_4 = $&window_stop"
let window_stop = t_code1_v
let window_start = window_stop - t_window_v
echo "level_start_2 = $&window_start"
echo "level_stop_2 = $&window_stop"
let window_stop = t_code0_v
let window_start = window_stop - t_window_v
echo "level_start_1 = $&window_start"
echo "level_stop_1 = $&window_stop"
let window_start = t_end_v - t_window_v
echo "level_start_0 = $&window_start"
echo "level_stop_0 = $&t_end_v"

* start the LO from the held state: LOP at its peak, LON at its trough; hold the idle
* comparator's clock low, so no clock edge meets a code edge
alter @vlop[sin] = [ $&lo_cm_v $&lo_amp_v 2.4G 0 0 90 ]
alter @vlon[sin] = [ $&lo_cm_v $&lo_amp_v 2.4G 0 0 270 ]
alter @vclk[pulse] = [ 0 0 1 100p 100p 1 2 ]
* KLU: the same figures as Sparse to 1e-8 in 18% less time (tt, 1.8 V)
option klu
save v(ifp) v(ifn)
* Without running bits (offset_mc's many samples) the run ends with the load's window, and the
* bits are the held levels over the held resistance: 70 ns against 290 ns of transient.
echo "running_bits = $&running_bits_v"
let t_stop = t_end_v
if running_bits_v eq 0
  let t_stop = t_load_v + 25e-9
end
tran 10p $&t_stop 0 20p
let difference = v(ifp) - v(ifn)
wrdata load.txt difference
.endc
.end
