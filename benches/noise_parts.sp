ARCLO noise parts at the output
.include ../top/arclo_cshort.spice
.option sparse
.param ramp=0 t_ramp=100n lo_held=0 rf_amp=5m rf_hz=2.41G code_flip=1 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0
.include environment.inc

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

* parts of the output noise at 5 MHz, V/rtHz; device names are the schematic's, so run with --schematic
setplot previous
let vout = onoise_spectrum[0]
echo "noise_out = $&vout"
let part = sqrt(onoise.m.xnz.xcore.xpp1.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp1.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp1.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp1.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp2.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp2.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp2.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp2.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp3.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp3.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp3.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp3.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp4.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp4.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp4.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpp4.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn1.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn1.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn1.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn1.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn2.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn2.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn2.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn2.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn3.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn3.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn3.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn3.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn4.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn4.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn4.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xpn4.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2)
echo "part_pair = $&part"
let part = sqrt(onoise.m.xnz.xcore.xq11.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq11.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq11.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq11.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq12.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq12.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq12.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq12.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq21.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq21.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq21.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq21.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq22.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq22.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq22.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq22.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq31.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq31.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq31.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq31.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq32.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq32.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq32.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq32.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq41.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq41.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq41.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq41.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq42.x1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq42.x2.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq42.x3.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xq42.x4.msky130_fd_pr__nfet_01v8_lvt[0]^2)
echo "part_quad = $&part"
let part = sqrt(onoise.m.xnz.xcore.xlp1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xlp2.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xlp3.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xlp4.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xln1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xln2.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xln3.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xnz.xcore.xln4.msky130_fd_pr__pfet_01v8_lvt[0]^2)
echo "part_load_pmos = $&part"
let part = sqrt(onoise_r.xnz.xcore.xrp.rbody[0]^2 + onoise_r.xnz.xcore.xrp.rhead[0]^2 + onoise_r.xnz.xcore.xrn.rbody[0]^2 + onoise_r.xnz.xcore.xrn.rhead[0]^2)
echo "part_load_poly = $&part"
let part = sqrt(onoise.m.xnz.xcore.xta1.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta1.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta1.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta1.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta2.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta2.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta2.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta2.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta3.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta3.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta3.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta3.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta4.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta4.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta4.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta4.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta5.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta5.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta5.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta5.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta6.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta6.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta6.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta6.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta7.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta7.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta7.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xta7.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb1.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb1.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb1.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb1.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb2.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb2.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb2.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb2.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb3.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb3.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb3.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb3.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb4.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb4.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb4.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb4.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb5.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb5.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb5.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb5.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb6.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb6.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb6.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb6.x4.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb7.x1.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb7.x2.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb7.x3.msky130_fd_pr__nfet_01v8[0]^2 + onoise.m.xnz.xcore.xtb7.x4.msky130_fd_pr__nfet_01v8[0]^2)
echo "part_tail = $&part"
let part = onoise_rnif[0]
echo "part_if_load = $&part"
.endc
.end
