# ARCLO: 2.4 GHz I-channel downconversion mixer (SKY130)

ARCLO is the I-channel downconversion mixer of a 2.4 GHz direct-conversion
receiver for a wireless microcontroller, delivered as one hard block in
SKY130. It is a double-balanced CMOS Gilbert cell whose PMOS triode loads take
their gate voltage from a replica of the signal branch, so the IF common mode
is held near 1.05 V without common-mode feedback. A 6-bit PMOS current-steering
trim DAC nulls the IF offset at power-up; its code is found by a
successive-approximation search in SystemVerilog around a StrongARM
comparator.

```
 IREF 50 uA           LOP LON (DC-coupled, 1.0 V CM, 0.8 Vpp a side)
    |                   |   |
 arclo_bias --VBN, VBP, VG string current
    |                   |   |--> LO common mode + 50 mV = replica target
    |     arclo_replica: 1:4 copy of one branch (tail, pair, quad, load, DAC share)
    |                    two-stage Miller amplifier drives VLG
    |                                        | VLG
 RFP RFN -> arclo_rfin (MIM C_c, res_high_po) -> arclo_core: LVT pair, tails, LVT quad,
                                                  loads = LVT PMOS (VLG) // 8 k  ==> IFP IFN
            arclo_trimdac (6 bit, I_u = dVt / R_poly) ==> IFP IFN          (1 pF, 20 k)
            arclo_comp (StrongARM + SR latch, clock gated by COMP_EN) <== IFP IFN
 CLK RST_N LOAD CODE_IN -> arclo_cal (SAR, one bit every two cycles) -> CODE[5:0], DONE
```

## Results

Figures from `signoff run signoff/arclo.toml` in `.ci/run` on a clean clone
of commit 4693a82 (799 s wall time on 8 cores; commit 4ff8005 gave the same figures). Every transistor figure is
from the schematic (no layout is extracted yet), at tt, ss_cold and ff_hot;
worst is the worst corner or sample. Mismatch rows use fixed seeds.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: whole chain at typical (search, load, mix) | >= 6 dB | 12.60 dB | tt | met, schematic |
| conversion_gain: RF pins to IF at 10 MHz, after calibration | >= 6 dB | 10.96 dB | ff_hot (13.81 at ss_cold) | met, schematic |
| if_bandwidth: IF -3 dB, quad held | >= 20 MHz | 31.9 MHz | tt | met, schematic |
| input_noise at 5 MHz (an estimate from .noise) | <= 15 nV/rtHz | 14.64 nV/rtHz | ff_hot (9.23 at ss_cold) | met, schematic |
| offset_trim: IF offset after the search, 2 samples a corner | <= 10 mV | 1.74 mV | ff_hot sample 1 | met, schematic |
| offset_pretrim: IF offset before trim (reported) | none | -11.1 to 6.4 mV | 6 samples | reported, schematic |
| cal_time: reset release to DONE | <= 320 ns | 265.3 ns | ss_cold | met, schematic |
| supply_current at tt | <= 1 mA | 0.432 mA | tt | met, schematic |
| trim_range: span each side of mid code at 1.62 V | >= 30 mV | 38.5 mV | ss_cold | met, schematic |
| trim_lsb: largest step, 1.62 to 1.98 V | <= 1.5 mV | 1.40 mV | ff_hot, 1.98 V | met, schematic |
| comparator_offset: sigma of 20 samples | <= 2 mV | 0.715 mV | tt | met, schematic |
| replica_phase_margin | >= 60 deg | 76.9 deg | tt | met, schematic |
| startup_settle: IF common mode within 10 mV | <= 1000 ns | 729 ns | ff_hot | met, schematic |
| if_common_mode, quad held | 0.95 to 1.15 V | 1.020 V | ss_cold (1.047 at ff_hot) | met, schematic |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | met |
| offset_trim_model, model_gain, iip3, logic_bench | | | | not built (model), pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | not built (flow), pending |
| stretch rows offset_trim_stretch, iip3_stretch | | | | not built (model) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, AC-coupled inside through 2 pF a side |
| LOP, LON | input | LO, DC-coupled to the quad: 0.8 Vpp a side around 1.0 V |
| IFP, IFN | output | IF, common mode near 1.05 V; rated for 1 pF to VSS each and 20 kohm across |
| IREF | input | 50 uA into a diode-connected NMOS |
| CLK | input | 50 MHz calibration clock |
| RST_N | input | low holds the search; its rise starts it. RST_N must stay low until 1 us after VDD and the LO are valid |
| LOAD | input | high: the DAC takes CODE_IN (a combinational mux after the search register) |
| CODE_IN[5:0] | input | code to load |
| CODE[5:0] | output | the code in use; CODE counts unit currents steered into IFN, so a higher code lowers V(IFP) - V(IFN) |
| DONE | output | high once the search has ended, until the next reset |

The search frees itself on the second clock edge after RST_N rises, decides
bit 5 on the fourth edge and one bit every two edges after that, and raises
DONE on the fourteenth edge (265 ns after release in the cal bench). The
comparator is clocked only while the search runs.

## Using the project

You need the `signoff` command, which judges every figure of the
specification, beside ngspice 45, Verilator, Icarus Verilog and Python 3 with
NumPy and pytest. On a fresh machine of this project's kind these two commands
do all the set-up:

```
make run     # the whole mixer at typical: search, load the code, mix a 2.41 GHz tone
make test    # the project's tests, then signoff run on each configuration, then signoff/pending
```

`.ci/run` calls `make test`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which `make test` prints.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog block |
| top/ | the hard block `arclo`; `arclo_cshort` (analog blocks with the coupling capacitors shorted, for ifbw and noise); the co-simulated search |
| logic/ | the search (`arclo_cal.sv`), its d_cosim wrapper and Icarus benches |
| benches/ | plain ngspice decks, one for each figure |
| tools/ | gm/ID tables from ngspice sweeps (`make gmid`, written to build/gmid), bench measurements |
| tests/ | pytest tests; cases/ holds the project's own test decks, faults/ the planted bugs |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table, notes on design failures |

## Status

Every transistor row of the specification has its bench and is judged at tt,
ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives
low) on the schematic. The Verilog-A model and its rows (offset over the
mismatch run, IIP3, model agreement, the search bench around the model), the
drawn core, the OpenROAD flow and the datasheet are not built yet; each stands
in `signoff/pending` with its reason.
