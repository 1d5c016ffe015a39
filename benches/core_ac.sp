ARCLO core IF bandwidth
* The core alone on its own bias: bias generator, gate-bias string, replica and
* the trim DAC at mid code (its current sets the IF common mode). Quad held,
* the pair's gates driven through 50 ohm from sources at VG. The post finds
* the -3 dB point of the IF difference against its value at 100 kHz.
.include ../cells/arclo_bias.spice
.include ../cells/arclo_rfin.spice
.include ../cells/arclo_replica.spice
.include ../cells/arclo_trimdac.spice
.include ../cells/arclo_core.spice

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 50u

* LO held: LOP 1.4 V, LON 0.6 V, 50 ohm a side
VLOP lop_s 0 1.4
VLON lon_s 0 0.6
RLOP lop_s lop 50
RLON lon_s lon 50

* mid code, as the search leaves it in reset
VD5 d5_s 0 {vdd}
VD0 d0_s 0 0
RD5 d5_s d5 50
RD0 d0_s d0 50

* RF drive through 50 ohm; the control block sets its DC level to VG
VACP rfgp_s 0 DC 0.9 AC 0.5
VACN rfgn_s 0 DC 0.9 AC -0.5
RGP rfgp_s rfgp 50
RGN rfgn_s rfgn 50

* blocks
Xbias vdd 0 iref vbn vbp vg arclo_bias
Xrfin rfgp rfgn rfgp rfgn vg 0 arclo_rfin
Xcore vdd 0 rfgp rfgn lop lon ifp ifn vbn vlg arclo_core
Xreplica vdd 0 vbn vg lop lon vbp vlg vlg arclo_replica
Xdac vdd 0 vbp ifp ifn d5 d0 d0 d0 d0 d0 arclo_trimdac

* IF load: 1 pF a side, 20 kohm across
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 20k

.control
* The drive must sit at VG, which moves with the corner and, through the 20 kohm feeds, with
* the drive itself. A controlled source copying VG would be an ideal amplifier between blocks,
* so independent sources are set by a secant step from two operating points.
op
let start = @vacp[dc]
let first = v(vg)
set start = $&start
set first = $&first
alter vacp dc = $first
alter vacn dc = $first
op
let second = v(vg)
let drive = second
if abs($first - $start) gt 1e-6
  let drive = $first + (second - $first) / (1 - (second - $first) / ($first - $start))
end
alter vacp dc = $&drive
alter vacn dc = $&drive
op
let vg_v = v(vg)
let drive_error_uv = 1e6 * abs(v(rfgp) - v(vg))
echo "vg_v = $&vg_v"
echo "drive_error_uv = $&drive_error_uv"
let cm = (v(ifp) + v(ifn)) / 2
echo "if_cm_v = $&cm"
ac dec 40 10k 2G
let ifd = v(ifp) - v(ifn)
wrdata ifbw.txt ifd
.endc
.end
