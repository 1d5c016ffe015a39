Calibration search in co-simulation

.include $ROOT/top/arclo_logic.spice

* supply and pins
VDD vdd 0 {vdd}
VSS vss 0 0
Vclock clock_source 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclock clock_source clk 50
Vreset reset_source 0 PWL(
+ 0 0 40n 0 40.1n {vdd}
+ 400n {vdd} 400.1n 0 440n 0 440.1n {vdd}
+ 800n {vdd} 800.1n 0 840n 0 840.1n {vdd}
+ 1200n {vdd} 1200.1n 0 1240n 0 1240.1n {vdd}
+ 1600n {vdd} 1600.1n 0 1640n 0 1640.1n {vdd}
+ 2000n {vdd} 2000.1n 0 2040n 0 2040.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2440n 0 2440.1n {vdd}
+ 2800n {vdd} 2800.1n 0 2840n 0 2840.1n {vdd}
+ 3280n {vdd} 3280.1n 0)
Rreset reset_source rst_n 50
Vload load_source 0 PWL(0 0 3220n 0 3220.1n {vdd} 3340n {vdd} 3340.1n 0)
Rload load_source load 50
Vci5 ci5 0 {vdd}
Vci4 ci4 0 0
Vci3 ci3 0 {vdd}
Vci2 ci2 0 {vdd}
Vci1 ci1 0 0
Vci0 ci0 0 {vdd}

* logic under test
Xlogic vdd vss clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0 comp
+ code5 code4 code3 code2 code1 code0 done comp_en arclo_logic

* load of each output: one inverter gate
Cload5 code5 vss 5f
Cload4 code4 vss 5f
Cload3 code3 vss 5f
Cload2 code2 vss 5f
Cload1 code1 vss 5f
Cload0 code0 vss 5f
Cloaddone done vss 5f
Cloadenable comp_en vss 5f

* IF offset of each search, one step of 1 mV per code
Voffset offset 0 PWL(
+ 0 5.2m 410n 5.2m 410.1n -7.6m
+ 810n -7.6m 810.1n 31.2m
+ 1210n 31.2m 1210.1n 45m
+ 1610n 45m 1610.1n -30.2m
+ 2010n -30.2m 2010.1n -45m
+ 2410n -45m 2410.1n 0.3m
+ 2810n 0.3m 2810.1n -19.4m)

* stand-in comparator and SR latch
* The residue V(IFP) - V(IFN) falls by one step per code. The latch is transparent while
* the clock is low and the comparator is enabled, and holds otherwise.
Bresidue residue 0 V = V(offset) + 1m*(31.5 - 32*u(V(code5) - {0.5*vdd})
+ - 16*u(V(code4) - {0.5*vdd}) - 8*u(V(code3) - {0.5*vdd}) - 4*u(V(code2) - {0.5*vdd})
+ - 2*u(V(code1) - {0.5*vdd}) - u(V(code0) - {0.5*vdd}))
Bsign sign 0 V = {vdd}*u(V(residue))
Aprobe [clk comp_en sign] [clock_d enable_d sign_d] probe
.model probe adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
Aclock_n clock_d clock_n_d inverter
.model inverter d_inverter(rise_delay=50p fall_delay=50p)
Aevaluate [clock_n_d enable_d] evaluate_d gate
.model gate d_and(rise_delay=50p fall_delay=50p)
Alatch sign_d evaluate_d NULL NULL latched_d NULL latch
.model latch d_dlatch(data_delay=100p enable_delay=100p ic=0)
Adrive [latched_d] [comp] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
Ccomp comp vss 5f

.control
set num_threads=1
tran 50p 3400n 0 100p

* expected codes
compose expected values 36 23 62 63 1 0 31 12
let half = 0.5*v(vdd)[0]
define stable_high(signal, window) vecmin(signal + 100*(1 - window)) gt half
define stable_low(signal, window) vecmax(signal - 100*(1 - window)) lt half
define first_high(signal, window) vecmin(time + 1*(1 - (window and (signal gt half))))
define first_low(signal, window) vecmin(time + 1*(1 - (window and (signal lt half))))
define value(window) 32*stable_high(v(code5), window) + 16*stable_high(v(code4), window) + 8*stable_high(v(code3), window) + 4*stable_high(v(code2), window) + 2*stable_high(v(code1), window) + stable_high(v(code0), window)
define known(window) (stable_high(v(code5), window) or stable_low(v(code5), window)) and (stable_high(v(code4), window) or stable_low(v(code4), window)) and (stable_high(v(code3), window) or stable_low(v(code3), window)) and (stable_high(v(code2), window) or stable_low(v(code2), window)) and (stable_high(v(code1), window) or stable_low(v(code1), window)) and (stable_high(v(code0), window) or stable_low(v(code0), window))

* A check counts as failed unless its pass branch runs, so a line that ngspice cannot
* evaluate is a failure too.
let checks = 0
let passed = 0
let done_ns_max = 0
let search = 0
while search < 8
  let start = search*400n
  let finish = start + 400n

  * release and clock edges
  let frame = (time gt start + 1n) and (time lt finish)
  let release = first_high(v(rst_n), frame)
  let edge1 = 10.05n + 20n*ceil((release - 10.05n)/20n)
  let edge2 = edge1 + 20n
  let edge3 = edge1 + 40n
  let edge14 = edge1 + 260n

  * reset code and idle comparator in reset
  let in_reset = (time gt start + 30n) and (time lt release)
  let checks = checks + 1
  if known(in_reset) and (value(in_reset) eq 32) and stable_low(v(comp_en), in_reset)
    let passed = passed + 1
  else
    echo search $&search: reset state wrong
  end

  * trial code held until the first decision
  let settle = (time gt edge3 + 1n) and (time lt edge3 + 19n)
  let checks = checks + 1
  if known(settle) and (value(settle) eq 32)
    let passed = passed + 1
  else
    echo search $&search: first trial code wrong
  end

  * comparator enable from R2 to R14
  let searching = (time gt release) and (time lt finish)
  let enable_on = first_high(v(comp_en), searching)
  let enabled = (time gt enable_on) and (time lt finish)
  let enable_off = first_low(v(comp_en), enabled)
  let checks = checks + 1
  if (enable_on gt edge2) and (enable_on lt edge2 + 1n) and (enable_off gt edge14) and (enable_off lt edge14 + 1n)
    let passed = passed + 1
  else
    echo search $&search: comparator enable from $&enable_on to $&enable_off
  end

  * done flag at R14
  let done_rise = first_high(v(done), searching)
  let done_ns = (done_rise - release)*1e9
  if done_ns gt done_ns_max
    let done_ns_max = done_ns
  end
  let checks = checks + 1
  if (done_rise gt edge14) and (done_rise lt edge14 + 1n) and (done_ns le 280)
    let passed = passed + 1
  else
    echo search $&search: done flag at $&done_ns ns after release
  end

  * done held and comparator idle after the last decision
  let after_done = (time gt done_rise + 1n) and (time lt finish - 1n)
  let checks = checks + 1
  if stable_high(v(done), after_done) and stable_low(v(comp_en), after_done)
    let passed = passed + 1
  else
    echo search $&search: done flag or enable changed after the last decision
  end

  * final code
  let final = (time gt finish - 20n) and (time lt finish - 2n)
  let code = value(final)
  let want = expected[search]
  let checks = checks + 1
  if known(final) and (code eq want)
    let passed = passed + 1
  else
    echo search $&search: code $&code, expected $&want
  end

  echo code_$&search = $&code
  echo done_ns_$&search = $&done_ns
  let search = search + 1
end

* code override by LOAD after the search
let loaded = (time gt 3240n) and (time lt 3278n)
let checks = checks + 1
if known(loaded) and (value(loaded) eq 45)
  let passed = passed + 1
else
  echo code override after the search wrong
end

* code override under reset
let loaded_reset = (time gt 3300n) and (time lt 3338n)
let checks = checks + 1
if known(loaded_reset) and (value(loaded_reset) eq 45) and stable_low(v(done), loaded_reset) and stable_low(v(comp_en), loaded_reset)
  let passed = passed + 1
else
  echo code override under reset wrong
end

* reset code once LOAD falls
let unloaded_reset = (time gt 3360n) and (time lt 3398n)
let checks = checks + 1
if known(unloaded_reset) and (value(unloaded_reset) eq 32)
  let passed = passed + 1
else
  echo reset code after the override wrong
end

let failures = checks - passed
echo checks = $&checks
echo done_ns_max = $&done_ns_max
echo failures = $&failures
.endc

.end
