* Comparator trip-point search
.control
save vdd clk comp vdd#branch xcomp.dp xcomp.dn

* declare before the first run every vector that outlives one
* Vectors made after a run belong to that run's plot and vanish at the next reset.
let supply = 0
let level = 0
let trip = 0
let below = 0
let above = 0
let half = 0
let prior = 0
let final = 0
let rising = 0
let falling = 0
let decision = 0
let drawn = 0
let idle = 0
let peak = 0
let overshoot = 0
let overshoot_mv = 0

* A measure that fails keeps its start value. A start value far outside the supply range marks it,
* because COMP itself settles a few nV either side of ground.
let unmeasured = -1e3

* bisect the trip point
let low = -20
let high = 20
let ones = 0
let zeros = 0
let step = 0
while step < 12
  let mid = (low + high) / 2
  alterparam vfirst_mv = $&mid
  alterparam vsecond_mv = $&mid
  reset
  * read COMP 1 ns after the rising edge that ends the second evaluation
  tran 10p 41n 0 20p
  let supply = v(vdd)[0]
  * a missing comp vector leaves the mid-rail start value, which fails below
  let level = 0.5
  let level = v(comp)[length(v(comp)) - 1] / supply
  if level > 0.8
    let high = mid
    let ones = ones + 1
  else
    if level < 0.2
      let low = mid
      let zeros = zeros + 1
    else
      echo "error: COMP is at no logic level after step $&step"
      quit 1
    end
  end
  let step = step + 1
end

* reject a trip point outside the window
if ones = 0
  echo "error: the trip point lies above the search window"
  quit 1
end
if zeros = 0
  echo "error: the trip point lies below the search window"
  quit 1
end
let trip = (low + high) / 2
echo "offset_mv = $&trip"

* time a rising decision
let below = trip - 1
let above = trip + 1
alterparam vfirst_mv = $&below
alterparam vsecond_mv = $&above
reset
tran 10p 41n 0 20p
let half = supply / 2
let prior = unmeasured
let rising = unmeasured
* meas prints name = value lines of its own, so its output is discarded
meas tran prior find v(comp) at=29.9n > /dev/null
meas tran rising trig v(clk) val=half fall=2 targ v(comp) val=half rise=last > /dev/null
if prior = unmeasured or rising = unmeasured
  echo "error: the rising decision was not measured"
  quit 1
end
let final = v(comp)[length(v(comp)) - 1]
if abs(prior) > 0.2 * supply or final < 0.8 * supply or rising <= 0
  echo "error: no rising decision after a falling one"
  quit 1
end

* take the drain overshoot above the supply
* Each node has its own vector, because a let that fails leaves an older vector of its name in place.
let excess_dp = v(xcomp.dp) - v(vdd)
let peak = unmeasured
meas tran peak max excess_dp > /dev/null
if peak = unmeasured
  echo "error: the overshoot of dp was not measured"
  quit 1
end
let overshoot = peak
let excess_dn = v(xcomp.dn) - v(vdd)
let peak = unmeasured
meas tran peak max excess_dn > /dev/null
if peak = unmeasured
  echo "error: the overshoot of dn was not measured"
  quit 1
end
if peak > overshoot
  let overshoot = peak
end

* time a falling decision
alterparam vfirst_mv = $&above
alterparam vsecond_mv = $&below
reset
tran 10p 41n 0 20p
let prior = unmeasured
let falling = unmeasured
meas tran prior find v(comp) at=29.9n > /dev/null
meas tran falling trig v(clk) val=half fall=2 targ v(comp) val=half fall=last > /dev/null
if prior = unmeasured or falling = unmeasured
  echo "error: the falling decision was not measured"
  quit 1
end
let final = v(comp)[length(v(comp)) - 1]
if prior < 0.8 * supply or abs(final) > 0.2 * supply or falling <= 0
  echo "error: no falling decision after a rising one"
  quit 1
end

* take the drain overshoot above the supply
let excess_dp = v(xcomp.dp) - v(vdd)
let peak = unmeasured
meas tran peak max excess_dp > /dev/null
if peak = unmeasured
  echo "error: the overshoot of dp was not measured"
  quit 1
end
if peak > overshoot
  let overshoot = peak
end
let excess_dn = v(xcomp.dn) - v(vdd)
let peak = unmeasured
meas tran peak max excess_dn > /dev/null
if peak = unmeasured
  echo "error: the overshoot of dn was not measured"
  quit 1
end
if peak > overshoot
  let overshoot = peak
end

* report the slower decision
if rising > falling
  let decision = rising * 1e9
else
  let decision = falling * 1e9
end
echo "decision_ns = $&decision"
let overshoot_mv = overshoot * 1e3
echo "overshoot_mv = $&overshoot_mv"

* measure the idle supply current
alterparam enable = 0
alterparam vfirst_mv = 0
alterparam vsecond_mv = 0
reset
tran 10p 41n 0 20p
let drawn = unmeasured
meas tran drawn avg i(VDD) from=5n to=41n > /dev/null
if drawn = unmeasured
  echo "error: the idle current was not measured"
  quit 1
end
let idle = -drawn * 1e9
echo "idle_na = $&idle"
.endc
