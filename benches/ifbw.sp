ARCLO IF bandwidth
.include ../top/arclo_cshort.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* code 32 and the comparator idle, as the search leaves them in reset
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

* RF drive through 50 ohm, its DC level set to VG by the control block
VACP rfp_g 0 DC 0.9 AC 0.5
VACN rfn_g 0 DC 0.9 AC -0.5
RGP rfp_g rfpin 50
RGN rfn_g rfnin 50

XDUT vdd 0 rfpin rfnin lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 vg arclo_cshort

.control
* set the drive to VG
* VG moves with the corner and, through the 20 kohm feeds, with the drive itself. A controlled
* source copying VG would be an ideal amplifier between blocks, so the independent sources are
* set by a secant step from two operating points, as in the core's own bench.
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
let drive_error_uv = 1e6 * abs(v(rfpin) - v(vg))
echo "drive_error_uv = $&drive_error_uv"

* find the IF pole, quad held
ac dec 40 10k 2G
let ifd = v(ifp) - v(ifn)
wrdata ifbw.txt ifd
.endc
.end
