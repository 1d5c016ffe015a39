ARCLO model two-tone intermodulation
.include header.spice
.include model_card.inc
.include model_level.inc

* tight tolerance: the products at -35 dBm lie 60 dB under the tones, and reltol 1e-5 put
* the intercepts at -35, -30 and -25 dBm 4 dB apart where 1e-7 agrees within 0.2 dB; the
* absolute tolerances sit far under the products of a weak pair
.option reltol=1e-7 vntol=1e-12 abstol=1e-15

* supply, LO and code 32, as the bench environment
VDD vdd 0 {vdd}
VLOP lop_s 0 SIN(1.0 0.4 2.4G 0 0 0)
VLON lon_s 0 SIN(1.0 0.4 2.4G 0 0 180)
RLOP lop_s lop 50
RLON lon_s lon 50
VC5 c5_s 0 {vdd}
VC0 c0_s 0 0
RC5 c5_s c5 50
RC0 c0_s c0 50
CCOMP comp 0 10f

* two antiphase tones at 2.410 and 2.411 GHz, 50 ohm a side
VRFP1 rfp_s rfp_t DC 0.9 SIN(0.9 {tone_amp} 2.410G 0 0 0)
VRFP2 rfp_t 0 SIN(0 {tone_amp} 2.411G 0 0 0)
VRFN1 rfn_s rfn_t DC 0.9 SIN(0.9 {tone_amp} 2.410G 0 0 180)
VRFN2 rfn_t 0 SIN(0 {tone_amp} 2.411G 0 0 180)
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

* IF load: 1 pF a side, 20 kohm across
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 20k

NDUT vdd 0 rfp rfn lop lon ifp ifn c5 c0 c0 c0 c0 c0 comp arclo_mixer_fit

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
* 1 us holds whole periods of the 9, 10 and 11 MHz products and of both tones
tran 10p 1.1u 0 10p
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata twotone.txt ifd rfd
.endc
.end
