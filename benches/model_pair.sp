ARCLO model blocks: transconductor, quad held
.include header.spice
.include cells.spice
.include ../top/arclo_cshort.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* code 32 and the comparator idle
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

* gate drive through 50 ohm, set to the gates' bias by the control block
VACP rfp_g 0 DC 0.9 AC 0.5
VACN rfn_g 0 DC 0.9 AC -0.5
RGP rfp_g rfpin 50
RGN rfn_g rfnin 50

* IF clamps, open until the free IF levels are known
VCLP ifp_c 0 DC 1.05
VCLN ifn_c 0 DC 1.05
RCLP ifp ifp_c 1T
RCLN ifn ifn_c 1T

XDUT vdd 0 rfpin rfnin lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 vg arclo_cshort

.control
* Every operating point here restarts through gmin stepping, since ngspice's plain Newton run
* does not converge on this circuit from a cold start: going there at once gave the same gm1 and
* gm3 (to 1e-10 at tt) in 80% of the CPU time.
option noopiter

* set the drive to the gates' own bias
* The drive that draws no current from the gate feeds is the level the bias network itself
* gives, so a slip in that network moves the pair here as it does in the block. The feeds are
* resistive, so one secant step from two operating points lands on it.
op
let start = @vacp[dc]
let first = i(vacp)
set start = $&start
set first = $&first
let trial = $start + 0.05
alter vacp dc = $&trial
alter vacn dc = $&trial
op
let second = i(vacp)
let drive = $start - 0.05 * $first / (second - $first)
set drive = $&drive
alter vacp dc = $drive
alter vacn dc = $drive
op
let drive_error_na = 1e9 * abs(i(vacp))
echo "drive_error_na = $&drive_error_na"
echo "drive_v = $drive"
let bias_gap = v(rfpin) - v(vg)
echo "gate_below_vg_v = $&bias_gap"
let free_p = v(ifp)
let free_n = v(ifn)
echo "if_free_p_v = $&free_p"
echo "if_free_n_v = $&free_n"

* clamp the IF nodes at their free levels
alter vclp dc = $&free_p
alter vcln dc = $&free_n
alter rclp resistance = 1m
alter rcln resistance = 1m

* sweep the gate difference, common mode at the drive
* The drive lives in a shell variable, since each operating point opens a new plot.
set step = 0
while $step le 40
  let high = $drive + (-0.1 + 0.005 * $step) / 2
  let low = $drive - (-0.1 + 0.005 * $step) / 2
  alter vacp dc = $&high
  alter vacn dc = $&low
  op
  let gate = v(rfpin) - v(rfnin)
  let current = i(vclp) - i(vcln)
  echo "pair_point $&gate $&current"
  let next = $step + 1
  set step = $&next
end
alter vacp dc = $drive
alter vacn dc = $drive

* transconductance at the IF and at the RF
ac lin 1 1meg 1meg
let gate = v(rfpin) - v(rfnin)
let current = (i(vclp) - i(vcln)) / gate
let magnitude = mag(current)
echo "ac_gm_low = $&magnitude"
ac lin 1 2.41G 2.41G
let gate = v(rfpin) - v(rfnin)
let current = (i(vclp) - i(vcln)) / gate
let magnitude = mag(current)
echo "ac_gm_rf = $&magnitude"

* steer a DC difference current with the LO held at each level
* The gates stay 20 mV apart while LOP - LON steps from -0.4 to 0.4 V around the LO common mode.
let high = $drive + 0.01
let low = $drive - 0.01
alter vacp dc = $&high
alter vacn dc = $&low
set step = 0
while $step le 40
  let lo_high = 1.0 + (-0.4 + 0.02 * $step) / 2
  let lo_low = 1.0 - (-0.4 + 0.02 * $step) / 2
  alter vlop dc = $&lo_high
  alter vlon dc = $&lo_low
  op
  let lo = v(lop) - v(lon)
  let current = i(vclp) - i(vcln)
  echo "quad_point $&lo $&current"
  let next = $step + 1
  set step = $&next
end
.endc
.end
