ARCLO triode PMOS load over supply
* Least triode current at 1.98 V over the largest at 1.62 V, IF node held: above 1, no W/L serves both.
* In triode: V_SD + margin <= V_SG - |V_th|, with BSIM4's V_th (@m[vth]); the _vdsat figures take
* BSIM4's V_dsat, which velocity saturation puts lower. The supplies are the deck's own; the corner's
* supply and temperature only pick its row of figures below.

* shared supply and gate; each device's drain held at the IF voltage by its own source
* VS starts at the corner's supply; the control block sets 1.62 V, then 1.98 V
VS s 0 {vdd}
VG g 0 0.15
VIFA ifa 0 1.05
VIFB ifb 0 1.05
VIFC ifc 0 1.05
VIFD ifd 0 1.05
VIFR ifr 0 1.05

* reads the corner's temperature, which picks its figures with the supply
BT t 0 V=temper

* W/L 5 each: the currents scale with W/L, the ratio only through V_th(L) and velocity saturation
XA ifa g s s sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L 1: some velocity saturation
XB ifb g s s sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 4: V_th and V_dsat settled
XD ifd g s s sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ shortest lvt L: V_th roll-off

* the core's side load: four 15/3 units beside its poly resistor
XC1 ifc g s s sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core load unit
XC2 ifc g s s sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core load unit
XC3 ifc g s s sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core load unit
XC4 ifc g s s sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core load unit
XRC s ifr 0 sky130_fd_pr__res_high_po w=1.41 l=46 $ the core's 10.9 k

.control
* supplies
set vlow = 1.62
set vhigh = 1.98

* A measure that fails keeps its start value, so a start value far outside any current marks it.
let unmeasured = -1e3

* The corner's own figures, picked by its supply and temperature:
* - branch: one side's pair current, pair_ua of benches/operating.sp (make operating,
*   doc/operating.txt; schematic, quad held, code 32), the same when rerun at commit 864633e. The
*   trim DAC adds 31 or 32 of its units to each IF node (4.6 to 5.3 uA by unit_na of that rerun), so
*   the load itself carries that much less; the pair's current gives the PMOS the larger share, and
*   the parallel case the lower ratio.
* - sigma: the IF common mode's sigma over mismatch, row if_common_mode of signoff run
*   signoff/arclo.toml at commit 34e5f2d (12 samples, saturated loads): its mean +- 3 sigma span
*   over 6. A triode load would bring its own mismatch; this is the present design's.
* The four are the record's corners (make triode). A corner of design/arclo_operating.toml at the
* same supply and temperature (sf_typical, fs_typical, ss_cold_res_low, ff_hot_res_high) takes
* these figures as estimates; any other stops the deck.
* (set here, in the constants' plot, they stay visible to every later analysis)
op
let vdd_read = v(s)
let temp_read = v(t)
set corner_vdd = "$&vdd_read"
set corner_temp = "$&temp_read"
setplot const
let corner_vdd = $corner_vdd
let corner_temp = $corner_temp
let found = 0
if abs(corner_vdd - 1.8) < 1m and abs(corner_temp - 27) < 0.1
  let found = 1
  let branch = 168.97e-6
  let sigma = 5.748e-3
end
if abs(corner_vdd - 1.62) < 1m and abs(corner_temp + 40) < 0.1
  let found = 1
  let branch = 167.67e-6
  let sigma = 7.275e-3
end
if abs(corner_vdd - 1.98) < 1m and abs(corner_temp - 105) < 0.1
  let found = 1
  let branch = 169.70e-6
  let sigma = 4.839e-3
end
if abs(corner_vdd - 1.98) < 1m and abs(corner_temp + 40) < 0.1
  let found = 1
  let branch = 168.41e-6
  let sigma = 5.184e-3
end
if found = 0
  echo "error: no pair current or common-mode sigma for $&corner_vdd V, $&corner_temp C"
  quit 1
end
let branch_ua = branch * 1e6
let sigma_mv = sigma * 1e3
let edge_low = 0.95 + 3 * sigma
let edge_high = 1.15 - 3 * sigma
echo "parallel_branch_ua = $&branch_ua"
echo "note: edges_3sigma: common-mode sigma $&sigma_mv mV, IF node $&edge_low V at 1.62 V, $&edge_high V at 1.98 V"

save all
+ @m.xa.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xb.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xc1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xd.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* cases: 0 nominal (IF 1.05 V), 1 margin (V_SD 0.1 V inside the edge), 2 margin_gate (and VLG
* at least 0.25 V), 3 edges_3sigma (the IF node as far toward the window's edges as its 3-sigma
* spread allows: 0.95 V + 3 sigma at 1.62 V, 1.15 V - 3 sigma at 1.98 V; triode judged at that mean)
foreach k 0 1 2 3
  set case = nominal
  set if_low = 1.05
  set if_high = 1.05
  set floor = 0.15
  set margin = 0
  if $k = 1
    set case = margin
    set margin = 0.1
  end
  if $k = 2
    set case = margin_gate
    set margin = 0.1
    set floor = 0.25
  end
  if $k = 3
    set case = edges_3sigma
    set if_low = "$&edge_low"
    set if_high = "$&edge_high"
  end

  * largest triode current at the low supply: gate at its floor
  alter vs dc = $vlow
  alter vg dc = $floor
  alter vifa dc = $if_low
  alter vifb dc = $if_low
  alter vifc dc = $if_low
  alter vifd dc = $if_low
  alter vifr dc = $if_low
  op
  set low = $curplot
  let vsg = v(s) - v(g)
  let need = v(s) - v(ifa) + $margin
  let edge_a_ov = vsg - abs(@m.xa.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_b_ov = vsg - abs(@m.xb.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_c_ov = vsg - abs(@m.xc1.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_d_ov = vsg - abs(@m.xd.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_a_sat = abs(@m.xa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let edge_b_sat = abs(@m.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let edge_c_sat = abs(@m.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let edge_d_sat = abs(@m.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let current_a = i(vifa)
  let current_b = i(vifb)
  let current_c = i(vifc)
  let current_d = i(vifd)
  let resistor = i(vifr)

  * least triode current at the high supply: sweep the gate up to the triode edge
  alter vs dc = $vhigh
  alter vifa dc = $if_high
  alter vifb dc = $if_high
  alter vifc dc = $if_high
  alter vifd dc = $if_high
  alter vifr dc = $if_high
  dc vg $floor $vhigh 1m
  let vsg = v(s) - v(g)
  let need = $vhigh - $if_high + $margin
  let edge_a_ov = vsg - abs(@m.xa.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_b_ov = vsg - abs(@m.xb.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_c_ov = vsg - abs(@m.xc1.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_d_ov = vsg - abs(@m.xd.msky130_fd_pr__pfet_01v8_lvt[vth])
  let edge_a_sat = abs(@m.xa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let edge_b_sat = abs(@m.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let edge_c_sat = abs(@m.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let edge_d_sat = abs(@m.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let current_a = i(vifa)
  let current_b = i(vifb)
  let current_c = i(vifc)
  let current_d = i(vifd)
  let resistor = i(vifr)[0]

  * one figure a device and an edge, printed only where triode is reached at both supplies
  foreach d 0 1 2 3
    set dev = a
    set size = "5_1"
    if $d = 1
      set dev = b
      set size = "20_4"
    end
    if $d = 2
      set dev = c
      set size = "15_3"
    end
    if $d = 3
      set dev = d
      set size = "1p75_0p35"
    end
    foreach e 0 1
      set def = ov
      set tag = ""
      if $e = 1
        set def = sat
        set tag = _vdsat
      end
      set name = "ratio_{$case}{$tag}_{$size}"
      let edge = edge_{$dev}_{$def}
      let current = current_{$dev}
      let largest = {$low}.current_{$dev}
      let gap_low = {$low}.edge_{$dev}_{$def} - {$low}.need
      let gap_high = edge[0] - need
      if gap_low < 0
        echo "note: $name: no triode at $vlow V with VLG at $floor V, $&gap_low V short"
      end
      if gap_high < 0
        echo "note: $name: no triode at $vhigh V with VLG at $floor V, $&gap_high V short"
      end
      if gap_low >= 0 and gap_high >= 0
        let least = unmeasured
        meas dc least find current when edge=$&need > /dev/null
        if least = unmeasured
          echo "error: $name: the triode edge at $vhigh V was not measured"
          quit 1
        end
        let ratio = least / largest
        echo "$name = $&ratio"

        * parallel attempt: the poly carries (VDD - V_IF)/R of the branch, the PMOS the rest.
        * Each current below is the core's W/L; the ratio takes the W/L that just carries the
        * 1.62 V share, and is as size-free as the ratios above.
        if $d = 2 and $k = 0
          let need_low_ua = (branch - {$low}.resistor) * 1e6
          let need_high_ua = (branch - resistor) * 1e6
          if $e = 0
            let largest_ua = largest * 1e6
            let least_ua = least * 1e6
            echo "parallel_need_low_ua = $&need_low_ua"
            echo "parallel_largest_low_ua = $&largest_ua"
            echo "parallel_need_high_ua = $&need_high_ua"
            echo "parallel_least_high_ua = $&least_ua"
          end
          let ratio = (least / need_high_ua) / (largest / need_low_ua)
          echo "ratio_parallel{$tag} = $&ratio"
        end
      end
    end
  end
end
.endc
.end
