ARCLO input-referred noise (estimate)
.include ../top/arclo.spice
.include ../top/arclo_cshort.spice
.option sparse
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=5m rf_hz=2.41G code_flip=1 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

* normal block: LO running, 2.41 GHz tone, code 32 loaded
* ngspice has no periodic noise analysis, so the figure is an estimate: .noise on the copy below,
* quad held and coupling capacitors shorted, divided by this block's transient conversion gain.
XDUT vdd 0 rfp rfn lop lon ifp ifn iref clk rst_n load ci5 ci4 ci3 ci2 ci1 ci0
+ code5 code4 code3 code2 code1 code0 done arclo

* noise copy: quad held, code 32, comparator idle, gates driven through 50 ohm at VG (set below)
IREFN vdd nref 50u
VNLP nlop_s 0 1.4
VNLN nlon_s 0 0.6
RNLP nlop_s nlop 50
RNLN nlon_s nlon 50
VNAC nrfp_g 0 DC 0.9 AC 0.5
VNACN nrfn_g 0 DC 0.9 AC -0.5
RNGP nrfp_g nrfp 50
RNGN nrfn_g nrfn 50
VNC5 nc5_s 0 {vdd}
VNC0 nc0_s 0 0
VNEN nen_s 0 0
RNC5 nc5_s nc5 50
RNC0 nc0_s nc0 50
RNEN nen_s nen 50
XNZ vdd 0 nrfp nrfn nlop nlon nifp nifn nref nen nen nc5 nc0 nc0 nc0 nc0 nc0 nvg arclo_cshort
CNFP nifp 0 1p
CNFN nifn 0 1p
RNIF nifp nifn 20k

.control
* set the noise copy's drive to its VG
* A controlled source copying VG would be an ideal amplifier between blocks, so the independent
* sources are set by a secant step from two operating points, as in the core's own bench.
op
let start = @vnac[dc]
let first = v(nvg)
set start = $&start
set first = $&first
alter vnac dc = $first
alter vnacn dc = $first
op
let second = v(nvg)
let drive = second
if abs($first - $start) gt 1e-6
  let drive = $first + (second - $first) / (1 - (second - $first) / ($first - $start))
end
alter vnac dc = $&drive
alter vnacn dc = $&drive
op
let drive_error_uv = 1e6 * abs(v(nrfp) - v(nvg))
echo "drive_error_uv = $&drive_error_uv"

noise v(nifp,nifn) VNAC lin 2 5meg 5.001meg 1

* output noise at 5 MHz, V/rtHz, and the IF load resistor's part
setplot previous
let vout = onoise_spectrum[0]
echo "noise_out = $&vout"
let part = onoise_rnif[0]
echo "part_if_load = $&part"
destroy all
save v(ifp) v(ifn) v(rfp) v(rfn)
* the conversion gain at ngspice's default tolerance and with KLU, as in the gain bench: at tt the
* same gain (16.2329 dB) and noise (10.4849 against 10.4848 nV/rtHz) in 70% of the CPU time
option reltol=1e-3
option klu
tran 10p 150n 0 10p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata gain.txt ifd rfd
.endc
.end
