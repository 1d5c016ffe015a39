* StrongARM comparator
.subckt arclo_comp VDD VSS INP INN CLK EN COMP

* clock gate
* gate = CLK low and EN high; minimum devices, series PMOS at four times the NMOS width
Xenbn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgaten1 gate CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgaten2 gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgatep1 gatemid enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgatep2 gate CLK gatemid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* clock buffer
* fan-out of two per stage into about 30 fF on clki, edges of 120 ps or less at ss -40 C
Xbuf1n gateb gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf1p gateb gate VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xbuf2n clki gateb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
Xbuf2p clki gateb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
* clki runs to the tail and the four precharge gates
Cclki clki VSS 10f

* tail switch
* W 2 L 0.5 holds the start of evaluation near 104 uA a side at every corner (3.3 uA/um: gm/ID 11 to 12.5)
Xtail tail clki VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 32 um^2 each for 0.84 mV sigma (4.75 mV um / sqrt(32)); L 1 and W 32 carry 104 uA at gm/ID near 12
Xinp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xinn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* latch
* NMOS 8 um^2: 1.7 mV sigma, under 0.2 mV at the input; L 0.5 for twice the gm of L 1 at equal area
Xlatnp op on dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xlatnn on op dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* PMOS 4 um^2 LVT: |Vt| 0.67 V at ss -40 C (pfet_01v8 1.14 V) lets it regenerate at 1.62 V
Xlatpp op on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xlatpn on op VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* op and on run to the latch isolation
Cop op VSS 5f
Con on VSS 5f

* drain hold-up
* The kit gives about 40 % of the input pair's channel charge to its drains as the tail falls. Without
* these capacitors dp and dn rose 0.55 V above VDD at ff 105 C and forward-biased the precharge drains.
Xholddp dp VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF on the node's own 31 fF: peak 0.23 V over VDD at ff 105 C, decision 3.0 ns at ss -40 C
Xholddn dn VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ as Xholddp

* precharge
* W 1 L 0.15 restores each node to 90 % within 2.9 ns at ss -40 C, inside the 10 ns high phase
Xpredp dp clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpredn dn clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreop op clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreon on clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch isolation
* Two inverters keep the SR latch off op and on, because the NAND input's Miller charge depends on the
* held state and gave about 1 mV of hysteresis when op and on drove the latch directly. The first
* inverter is minimum size, so it adds little to op and on.
Xisop1n opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisop1p opb op VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisop2n setb opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisop2p setb opb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xison1n onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xison1p onb on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xison2n resetb onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xison2p resetb onb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SR latch
* setb low sets q; EN low clears q, so COMP is a defined 0 from power-up and while idle
* the three-high NMOS stack is 1.5 um wide to match the two-high stack's pull-down
Xsetp1 q setb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetp2 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetn1 q setb setmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetn2 setmid qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresp1 qb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresp2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresp3 qb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresn1 qb resetb resmid1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xresn2 resmid1 q resmid2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xresn3 resmid2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output buffer
* drives the logic input and its wire, about 10 fF
Xoutn COMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoutp COMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
