ARCLO model blocks: input coupling, trim DAC bits, IF load and offset
.include header.spice
.include cells.spice
.include ../top/arclo_analog.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0 if_test=0
.include environment.inc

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

* relax the run's tolerance to ngspice's default
* With a 20 ps step limit as well, the offset moved 11 uV, r_out 0.06% and the step 0.04% at tt,
* sample 1, in 45% of the CPU time.
.option reltol=1e-3

* test current into IFP and out of IFN, off for the coupling run
IINJ ifn ifp DC 0 AC 0 SIN(0 {if_test} 40meg 0 0 0)

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk en c5 c4 c3 c2 c1 c0 comp arclo_analog

.control
* IF levels at code 32, code 0 and each bit alone: the DAC's bit currents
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

* resistance at DC with the quad held, bench load included
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 100k 100k
let resistance = real(v(ifp) - v(ifn))
echo "if_held_ohm = $&resistance"

* IF load and offset with the LO running: a 40 MHz test current, 2 uA peak
* At each LO crossing both devices of a quad pair conduct and join IFP to IFN, so the IF
* resistance with the LO running is 25% below the held value: the load is taken here. The mean
* over whole periods of the test current is the offset at code 32. The IF settles from the LO's
* start within 45 ns: a window of 20 to 45 ns read the offset up to 79 uV and r_out 2% low.
alterparam lo_held=0
alterparam if_test=2u
reset
save v(ifp) v(ifn)
tran 10p 70n 0 20p
let difference = v(ifp) - v(ifn)
wrdata load.txt difference
.endc
.end
