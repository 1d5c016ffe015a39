ARCLO comparator kick at the decision instant
.include ../top/arclo_cshort.spice
.param ramp=0 t_ramp=100n lo_held=1 rf_amp=0 rf_hz=2.41G code_flip=0 t_release=1 load=1
.param ci5=1 ci4=0 ci3=0 ci2=0 ci1=0 ci0=0 enable=1
.include environment.inc

* code 32; the comparator clocked in the first run and idle in the second
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
VEN en_s 0 {enable*vdd}
RC5 c5_s c5 50
RC0 c0_s c0 50
REN en_s en 50

* RF pins: a 50 ohm source behind 2 pF a side, as the coupling capacitors of the block
* The gate feeds bias the pins at VG, so no source needs to copy VG.
RGP rfpin gp 50
RGN rfnin gn 50
CGP gp 0 2p
CGN gn 0 2p

XDUT vdd 0 rfpin rfnin lop lon ifp ifn iref clk en c5 c0 c0 c0 c0 c0 vg arclo_cshort

.control
save v(ifp) v(ifn) v(clk)

* sample the IF difference 20 ps before four evaluations, then the largest excursion
tran 10p 160n 0 10p
let ifd = v(ifp) - v(ifn)
meas tran on1 find ifd at=94.98n > /dev/null
meas tran on2 find ifd at=114.98n > /dev/null
meas tran on3 find ifd at=134.98n > /dev/null
meas tran on4 find ifd at=154.98n > /dev/null
meas tran peak_high max ifd from=90n to=160n > /dev/null
meas tran peak_low min ifd from=90n to=160n > /dev/null

* repeat with the comparator idle
alterparam enable=0
reset
save v(ifp) v(ifn)
tran 10p 160n 0 10p
let ifd = v(ifp) - v(ifn)
meas tran off1 find ifd at=94.98n > /dev/null
meas tran off2 find ifd at=114.98n > /dev/null
meas tran off3 find ifd at=134.98n > /dev/null
meas tran off4 find ifd at=154.98n > /dev/null

* report the worst residue and the kick itself
let r1 = abs(tran1.on1 - off1)
let r2 = abs(tran1.on2 - off2)
let r3 = abs(tran1.on3 - off3)
let r4 = abs(tran1.on4 - off4)
let worst = r1
if r2 > worst
  let worst = r2
end
if r3 > worst
  let worst = r3
end
if r4 > worst
  let worst = r4
end
let residue = worst * 1e3
let kick_high = (tran1.peak_high - off4) * 1e3
let kick_low = (tran1.peak_low - off4) * 1e3
echo "residue_mv = $&residue"
echo "kick_high_mv = $&kick_high"
echo "kick_low_mv = $&kick_low"
.endc
.end
