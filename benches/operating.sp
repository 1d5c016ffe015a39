ARCLO operating point
VDD vdd 0 {vdd}
IREF vdd iref 50u

* quad held, RF pins at their bias
VLOP lop_s 0 1.4
VLON lon_s 0 0.6
RLOP lop_s lop 50
RLON lon_s lon 50
VRFP rfp_s 0 0.9
VRFN rfn_s 0 0.9
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

* mid code, comparator idle
VD5 d5_s 0 {vdd}
VD0 d0_s 0 0
VEN en_s 0 0
VCK ck_s 0 0
RD5 d5_s d5 50
RD0 d0_s d0 50
REN en_s en 50
RCK ck_s ck 50

Xbias vdd 0 iref vbn vbp vg arclo_bias
Xrfin rfp rfn rfgp rfgn vg 0 arclo_rfin
Xcore vdd 0 rfgp rfgn lop lon ifp ifn vbn vlg arclo_core
Xreplica vdd 0 vbn vg lop lon vbp vlg vlg arclo_replica
Xdac vdd 0 vbp ifp ifn d5 d0 d0 d0 d0 d0 arclo_trimdac
Xcomp vdd 0 ifp ifn ck en cmp arclo_comp
CCMP cmp 0 5f
CWIP ifp 0 20f
CWIN ifn 0 20f
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 20k

* differential test current for R_eff and the IF time constant
ITEST ifp ifn DC 0 AC 1

.control
op

* load share and headroom; device names are the schematic's, so run with --schematic
let pmos = 4 * @m.xcore.xlp1.msky130_fd_pr__pfet_01v8_lvt[id]
let resistor = (v(vdd) - v(ifp)) / (@r.xcore.xrp.rbody[resistance] + @r.xcore.xrp.rhead[resistance])
let share = abs(pmos) / (abs(pmos) + resistor)
let pmos_ua = abs(pmos) * 1e6
let unit_na = abs(@m.xdac.xsource0.xunit.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let pair_ua = 16 * @m.xcore.xpp1.x1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let tail_margin = v(xcore.src) - @m.xcore.xta1.x1.msky130_fd_pr__nfet_01v8[vdsat]
let quad_vgs = v(lop) - v(xcore.dp)
let pair_vds = v(xcore.dp) - v(xcore.src)
let cm = (v(ifp) + v(ifn)) / 2
echo "pmos_share = $&share"
echo "pmos_ua = $&pmos_ua"
echo "unit_na = $&unit_na"
echo "pair_ua = $&pair_ua"
echo "tail_margin_v = $&tail_margin"
echo "quad_vgs_v = $&quad_vgs"
echo "pair_vds_v = $&pair_vds"
echo "if_cm_v = $&cm"

* R_eff a side from the differential impedance at 100 kHz; the IF pole from its -3 dB point
ac dec 50 100k 1G
let z = mag(v(ifp) - v(ifn))
let r_eff = z[0] / 2 / 1e3
echo "r_eff_kohm = $&r_eff"
let level = z[0] / sqrt(2)
meas ac pole when z=level fall=1 > /dev/null
let tau = 1e9 / (2 * pi * pole)
echo "if_tau_ns = $&tau"
let step = 2 * op1.unit_na * 1e-9 * r_eff * 1e3 * 1e3
echo "step_mv = $&step"
.endc
.end
