ARCLO trim DAC levels
* Held: the quad held, a .dc of VCODE over the 64 codes. Running: the LO running, one transient
* through code 0, both codes of the held sweep's three largest steps and, at 1.62 V, codes 31, 32
* and 63, in rising order, each level the mean of a window of whole LO periods after a settling
* time. The deck picks the codes and echoes each window; tools/measure.py trim judges both rows on
* the running levels.
.include ../top/arclo_analog.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=0 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* running timing: the LO starts from the held state, codes change at a window's end
* The IF settles from a code step with a time constant of about 5.4 ns. Against waits of 150, 60
* and 80 ns the steps agree within 2.6 uV and the span within 9.4 uV (ss_cold and tt, 1.98 V, both
* samples). Windows are 5 ns, 12 LO periods; code edges fall 2.5 ns off every 5 ns, away from the
* other sources' corners (VDD's at 100 ns).
.param t_first=47.5n t_near=35n t_far=55n t_window=5n
.csparam vdd_v = {vdd}
.csparam lo_cm_v = {lo_cm}
.csparam lo_amp_v = {lo_amp}
.csparam t_first_v = {t_first}
.csparam t_near_v = {t_near}
.csparam t_far_v = {t_far}
.csparam t_window_v = {t_window}

* code: one bench source swept at DC, each bit derived from it by a bench source; with the LO
* running, each bit follows its own waveform, so no bit steps inside a B-source
VCODE code 0 DC 0
RCODE code 0 1meg
VP5 p5 0 DC 0 PWL(0 0 1n 0)
VP4 p4 0 DC 0 PWL(0 0 1n 0)
VP3 p3 0 DC 0 PWL(0 0 1n 0)
VP2 p2 0 DC 0 PWL(0 0 1n 0)
VP1 p1 0 DC 0 PWL(0 0 1n 0)
VP0 p0 0 DC 0 PWL(0 0 1n 0)
B5 b5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64)) + v(p5)
B4 b4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)) + v(p4)
B3 b3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)) + v(p3)
B2 b2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)) + v(p2)
B1 b1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)) + v(p1)
B0 b0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2)) + v(p0)
RB5 b5 c5 50
RB4 b4 c4 50
RB3 b3 c3 50
RB2 b2 c2 50
RB1 b1 c1 50
RB0 b0 c0 50

* comparator idle
VEN en_s 0 0
REN en_s en 50

XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk en c5 c4 c3 c2 c1 c0 comp arclo_analog

.control
* held sweep
* Every point restarts through gmin stepping, as separate ops would: ngspice's step from the
* last point does not converge with the replica loop closed. Going straight to gmin stepping
* takes 28 s for the 64 points at tt against 36 s.
option noopiter
save v(ifp) v(ifn)
dc vcode 0 63 1
let held = v(ifp) - v(ifn)
wrdata held.txt held

* pick code 0, both codes of the three largest held steps, the largest first, and codes 31, 32
* and 63 for the span
* Code 0 comes first at every supply: it takes the LO's start, after which the bias nodes still
* drift by tens of microvolts, off the steps. The span is judged at 1.62 V alone, so above it the
* mid point and code 63 are left out, three of the run's ten levels.
let step = held[0,62] - held[1,63]
let pick = vector(64) * 0
let pick[0] = 1
let span_levels = vdd_v lt 1.7
echo "span_levels = $&span_levels"
if span_levels eq 1
  let pick[31] = 1
  let pick[32] = 1
  let pick[63] = 1
end
let taken = vector(63) * 0
let rank = 1
while rank le 3
  let largest = -1
  let largest_code = -1
  let k = 0
  while k lt 63
    if taken[k] eq 0
      if step[k] gt largest
        let largest = step[k]
        let largest_code = k
      end
    end
    let k = k + 1
  end
  let taken[largest_code] = 1
  let pick[largest_code] = 1
  let pick[largest_code + 1] = 1
  echo "held_step_code_$&rank = $&largest_code"
  let rank = rank + 1
end

* lay the picked codes out in rising order
* The first level waits out the LO's start; a level one code from the last waits t_near, any
* other t_far.
let slot_code = vector(16) * 0
let slot_start = vector(16) * 0
let slot_stop = vector(16) * 0
let t = 0
let n = 0
let k = 0
while k lt 64
  if pick[k] eq 1
    if n eq 0
      let t = t + t_first_v
    else
      let slot_start[n] = t
      if k eq slot_code[n - 1] + 1
        let t = t + t_near_v
      else
        let t = t + t_far_v
      end
    end
    let slot_code[n] = k
    let n = n + 1
    echo "running_code_$&n = $&k"
    echo "running_start_$&n = $&t"
    let t = t + t_window_v
    let slot_stop[n - 1] = t
    echo "running_stop_$&n = $&t"
  end
  let k = k + 1
end
echo "running_count = $&n"

* set each bit's waveform: each code from 100 ps after its slot's start to its window's end
* ngspice's alter takes no device name from a variable, so the six bits are written out.
set w5 = ""
set w4 = ""
set w3 = ""
set w2 = ""
set w1 = ""
set w0 = ""
let j = 0
while j lt n
  let level = vdd_v * (floor(slot_code[j] / 2 ^ vector(6)) - 2 * floor(slot_code[j] / 2 ^ (vector(6) + 1)))
  let from = (slot_start[j] + 100e-12) * (j gt 0)
  let to = slot_stop[j]
  let l5 = level[5]
  let l4 = level[4]
  let l3 = level[3]
  let l2 = level[2]
  let l1 = level[1]
  let l0 = level[0]
  set w5 = "$w5 $&from $&l5 $&to $&l5"
  set w4 = "$w4 $&from $&l4 $&to $&l4"
  set w3 = "$w3 $&from $&l3 $&to $&l3"
  set w2 = "$w2 $&from $&l2 $&to $&l2"
  set w1 = "$w1 $&from $&l1 $&to $&l1"
  set w0 = "$w0 $&from $&l0 $&to $&l0"
  let j = j + 1
end
alter @vp5[pwl] = [ $w5 ]
alter @vp4[pwl] = [ $w4 ]
alter @vp3[pwl] = [ $w3 ]
alter @vp2[pwl] = [ $w2 ]
alter @vp1[pwl] = [ $w1 ]
alter @vp0[pwl] = [ $w0 ]

* start the LO from the held state: LOP at its peak, LON at its trough; hold the idle
* comparator's clock low
alter @vlop[sin] = [ $&lo_cm_v $&lo_amp_v 2.4G 0 0 90 ]
alter @vlon[sin] = [ $&lo_cm_v $&lo_amp_v 2.4G 0 0 270 ]
alter @vclk[pulse] = [ 0 0 1 100p 100p 1 2 ]
* KLU: the same levels as Sparse to 1e-10 in three quarters of the time (tt, 1.98 V, sample 1);
* Sparse stays for the sweep, where KLU took 45% longer
option klu
* ngspice's default tolerance for the running levels: the largest step moved 0.07 uV and the span
* 1.4 uV (ss_cold, 1.62 V, sample 1), the step 0.02 uV (tt, 1.98 V, sample 1), in 89% of the
* transient's CPU time
option reltol=1e-3
save v(ifp) v(ifn)
let t_end = t + 2.5e-9
tran 10p $&t_end 0 20p
let running = v(ifp) - v(ifn)
wrdata running.txt running
.endc
.end
