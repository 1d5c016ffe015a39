ARCLO replica loop gain
.param lo_cm=1.0 lo_amp=0.4 iref=50u
VDD vdd 0 {vdd}
IREF vdd iref {iref}
VLOP lop_s 0 {lo_cm+lo_amp}
VLON lon_s 0 {lo_cm-lo_amp}
RLOP lop_s lop 50
RLON lon_s lon 50
VRFP rfp_s 0 0.9
VRFN rfn_s 0 0.9
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

* mid code, comparator idle, as the search leaves them in reset
VD5 d5_s 0 {vdd}
VD0 d0_s 0 0
VEN en_s 0 0
VCK ck_s 0 0
RD5 d5_s d5 50
RD0 d0_s d0 50
REN en_s en 50
RCK ck_s ck 50

* rails between the blocks, as in the top level
.include ../top/arclo_rails.spice
Xrails vdd 0 vdd_core vss_core vdd_replica vss_replica vdd_bias vss_bias vdd_dac vss_dac vdd_comp
+ vss_comp arclo_rails
Xbias vdd_bias vss_bias iref vbn vbp vg arclo_bias
Xrfin rfp rfn rfgp rfgn vg 0 arclo_rfin
Xcore vdd_core vss_core rfgp rfgn lop lon ifp ifn vbn vlg arclo_core
Xreplica vdd_replica vss_replica vbn vg lop lon vbp vlg ampo arclo_replica
* break the loop for AC only, by a voltage and then a current injection
* The gates on VLG are no high impedance beside the amplifier's output, so the post combines
* both return ratios (double injection) rather than trusting -v(ampo)/v(vlg).
VINJ vlg ampo DC 0 AC 1
IINJ 0 vlg DC 0 AC 0
CWLG vlg 0 15f
Xdac vdd_dac vss_dac vbp ifp ifn d5 d0 d0 d0 d0 d0 arclo_trimdac
Xcomp vdd_comp vss_comp ifp ifn ck en cmp arclo_comp
CCMP cmp 0 5f
CWIP ifp 0 20f
CWIN ifn 0 20f
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 20k

.control
op

* VLG against the amplifier's output range, 0.15 V from each rail
let vlg_v = v(vlg)
let low = vlg_v - 0.15
let high = v(vdd) - 0.15 - vlg_v
echo "vlg_v = $&vlg_v"
echo "vlg_low_margin_v = $&low"
echo "vlg_high_margin_v = $&high"

* core IF common mode against the replica node
let cm_error = ((v(ifp) + v(ifn)) / 2 - v(xreplica.rnode)) * 1e3
echo "cm_error_mv = $&cm_error"

ac dec 40 1k 20G
wrdata loop.txt v(ampo) v(vlg)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 20G
wrdata loopi.txt i(vinj) v(vlg)
.endc
.end
