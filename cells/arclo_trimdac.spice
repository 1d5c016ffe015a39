* ARCLO trim DAC

.subckt arclo_trimdac VDD VSS VBP IFP IFN D5 D4 D3 D2 D1 D0

* binary sources
Xsource5 VDD VBP tail5 arclo_trimdac_source32
Xsource4 VDD VBP tail4 arclo_trimdac_source16
Xsource3 VDD VBP tail3 arclo_trimdac_source8
Xsource2 VDD VBP tail2 arclo_trimdac_source4
Xsource1 VDD VBP tail1 arclo_trimdac_source2
Xsource0 VDD VBP tail0 arclo_trimdac_source1

* steering
* Switch width grows with the bit above 4 units, so no switch drops more than about 20 mV.
Xsteer5 VDD VSS tail5 IFP IFN D5 arclo_trimdac_steer width=3.36
Xsteer4 VDD VSS tail4 IFP IFN D4 arclo_trimdac_steer width=1.68
Xsteer3 VDD VSS tail3 IFP IFN D3 arclo_trimdac_steer width=0.84
Xsteer2 VDD VSS tail2 IFP IFN D2 arclo_trimdac_steer width=0.42
Xsteer1 VDD VSS tail1 IFP IFN D1 arclo_trimdac_steer width=0.42
Xsteer0 VDD VSS tail0 IFP IFN D0 arclo_trimdac_steer width=0.42

* wire loads, IF routes and bias line
Cifp IFP VSS 20f
Cifn IFN VSS 20f
Cvbp VBP VSS 10f

.ends arclo_trimdac

* unit source
* Long L and 21 um^2: about 1.4% sigma in current (2.5% at 6.8 um^2, scaled by area), so the
* largest step with mismatch stays under 1.5 mV with the LO running.
.subckt arclo_trimdac_source1 VDD VBP OUT
Xunit OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
.ends arclo_trimdac_source1

* binary groups of separate units
* Each unit is its own instance, so every unit draws its own mismatch.
.subckt arclo_trimdac_source2 VDD VBP OUT
Xfirst VDD VBP OUT arclo_trimdac_source1
Xsecond VDD VBP OUT arclo_trimdac_source1
.ends arclo_trimdac_source2

.subckt arclo_trimdac_source4 VDD VBP OUT
Xfirst VDD VBP OUT arclo_trimdac_source2
Xsecond VDD VBP OUT arclo_trimdac_source2
.ends arclo_trimdac_source4

.subckt arclo_trimdac_source8 VDD VBP OUT
Xfirst VDD VBP OUT arclo_trimdac_source4
Xsecond VDD VBP OUT arclo_trimdac_source4
.ends arclo_trimdac_source8

.subckt arclo_trimdac_source16 VDD VBP OUT
Xfirst VDD VBP OUT arclo_trimdac_source8
Xsecond VDD VBP OUT arclo_trimdac_source8
.ends arclo_trimdac_source16

.subckt arclo_trimdac_source32 VDD VBP OUT
Xfirst VDD VBP OUT arclo_trimdac_source16
Xsecond VDD VBP OUT arclo_trimdac_source16
.ends arclo_trimdac_source32

* bit slice
* D high steers the tail into IFN. Both switch gates come from local inverters, full swing.
.subckt arclo_trimdac_steer VDD VSS TAIL IFP IFN D width=0.42
Xinvert_n inverted D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvert_p inverted D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuffer_n buffered inverted VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuffer_p buffered inverted VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xto_ifn IFN inverted TAIL VDD sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35 nf=1 ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
Xto_ifp IFP buffered TAIL VDD sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35 nf=1 ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
.ends arclo_trimdac_steer
