# ARCLO: 2.4 GHz I-channel downconversion mixer (SKY130)

ARCLO is the I-channel downconversion mixer of a 2.4 GHz direct-conversion
receiver for a wireless microcontroller, delivered as one hard block in
SKY130. It is a double-balanced CMOS Gilbert cell whose PMOS loads take their
gate voltage from a replica of the signal branch, so the IF common mode is held
near 1.05 V without common-mode feedback. A 6-bit PMOS current-steering trim
DAC nulls the IF offset at power-up; its code is found by a
successive-approximation search in SystemVerilog around a StrongARM
comparator.

```
 IREF 50 uA           LOP LON (DC-coupled, 1.0 V CM, 0.8 Vpp a side)
    |                   |   |
 arclo_bias --VBN, VBP, VG string current
    |                   |   |--> LO common mode + 50 mV = replica target
    |     arclo_replica: 1:4 copy of one branch (tail, pair, quad on the LO, load unit, DAC share)
    |                    two-stage Miller amplifier drives VLG
    |                                        | VLG
 RFP RFN -> arclo_rfin (MIM C_c, res_high_po) -> arclo_core: LVT pair, tails, LVT quad,
                                                  loads = 4 LVT PMOS units (VLG) // 10.9 k  ==> IFP IFN
            arclo_trimdac (6 bit; I_u = 44% dVt/R_poly + 56% copy of IREF) ==> IFP IFN   (1 pF, 20 k)
            arclo_comp (StrongARM + SR latch, clock gated by COMP_EN) <== IFP IFN
 CLK RST_N LOAD CODE_IN -> arclo_cal (SAR, one bit every two cycles) -> CODE[5:0], DONE
```

The mixer core (arclo_core: tails, pair, quad and loads) is drawn
(layout/arclo_core.py, picture in doc/arclo_core.png) and passes DRC, LVS and
extraction; every bench that includes the core simulates its extracted
netlist. The other blocks are simulated from their schematics.

![arclo_core layout](doc/arclo_core.png)

## Results

Figures from `signoff run` in `.ci/run` on a clean clone of commit 3524602,
with an empty HOME (14 minutes of wall time on 8 cores, 101 CPU-minutes of user
time). The mixer core is the extracted layout with its wiring capacitance in
every bench that includes it ("extracted core"); the other blocks are
schematics. Worst is over the four corners (tt; ss_cold 1.62 V, -40 C,
passives high; ff_hot 1.98 V, 105 C, passives low; ff_cold 1.98 V, -40 C,
passives low) and the fixed-seed mismatch samples where a row has them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: whole chain at typical (search, load, mix) | >= 6 dB | 15.86 dB | tt | met, extracted core |
| conversion_gain: RF pins to IF at 10 MHz, after calibration | >= 6 dB | 13.48 dB | ff_hot (17.40 at ss_cold) | met, extracted core |
| if_bandwidth: IF -3 dB, quad held | >= 20 MHz | 27.1 MHz | ss_cold | met, extracted core |
| core_bandwidth: the drawn core alone (signoff/arclo_core.toml) | >= 20 MHz | 29.08 MHz | ss_cold | met, extracted |
| input_noise at 5 MHz (an estimate from .noise) | <= 15 nV/rtHz | 13.92 nV/rtHz | ff_hot (7.98 at ss_cold) | met, extracted core |
| offset_trim: IF offset after the search, 2 samples a corner | <= 10 mV | 1.26 mV | ss_cold sample 1 | met, extracted core |
| offset_pretrim: IF offset before trim (reported) | none | -3.28 to 10.89 mV | 8 samples | reported, extracted core |
| cal_time: reset release to DONE, 2 samples a corner | <= 320 ns | 265.3 ns | every corner | met, extracted core |
| supply_current at tt | <= 1 mA | 0.484 mA | tt | met, extracted core |
| trim_range: span each side of mid code at 1.62 V, 2 samples | >= 30 mV | 32.55 mV | ff_hot, sample 1 | met, extracted core |
| trim_lsb: largest step, 1.62 to 1.98 V, 2 samples | <= 1.5 mV | 1.378 mV | ss_cold, 1.98 V, sample 2 | met, extracted core |
| comparator_offset: sigma of 20 samples | <= 2 mV | 0.759 mV | tt | met, schematic |
| replica_phase_margin (double injection) | >= 60 deg | 68.0 deg | ss_cold (69.0 at ff_hot) | met, extracted core |
| startup_settle: IF common mode within 10 mV | <= 1000 ns | 549 ns | ss_cold | met, extracted core |
| if_common_mode, quad held | 0.95 to 1.15 V | 1.054 to 1.060 V | ff_cold, ss_cold | met, extracted core |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | met |
| replica_copy_error (the project's row): core IF common mode minus replica node | within +-10 mV | 0.91 mV | ff_hot | met, extracted core, nominal devices |
| vlg_low_margin, vlg_high_margin (the project's rows) | >= 0.1 V | 0.425 V, 0.477 V | ss_cold, ff_hot | met, extracted core |
| offset_trim_model, model_gain, iip3, logic_bench | | | | not built (model), pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | not built (flow), pending |
| stretch rows offset_trim_stretch, iip3_stretch | | | | not built (model) |

The drawn core (2386 um^2, 24.2 x 98.6 um) passes both DRC decks, LVS and
extraction, and its extracted wiring puts about 27 fF on each pair drain node
and 21 fF on each IF node. The planted faults (replica amplifier inputs
swapped, search polarity, one quad finger's gate on the wrong LO phase) are
caught, 3 of 3.

The same benches on the schematic (`--schematic`, no wiring loads) and on
the extracted core, nominal devices, run on commit 3524602:

| corner | gain (dB) | noise (nV/rtHz) | IF common mode (V) | VLG margin low / high (V) | span at 1.62 V (mV) | step at 1.98 V (mV) |
|---|---|---|---|---|---|---|
| tt | 16.47 / 15.86 | 9.74 / 10.45 | 1.059 / 1.059 | 0.789 / 0.711 (both) | 34.72 / 34.72 | 1.214 / 1.214 |
| ss_cold | 17.86 / 17.40 | 7.58 / 7.98 | 1.060 / 1.060 | 0.425 / 0.895 (both) | 35.37 / 35.37 | 1.216 / 1.216 |
| ff_hot | 14.34 / 13.48 | 12.62 / 13.92 | 1.058 / 1.058 | 1.203 / 0.477 (both) | 33.43 / 33.43 | 1.201 / 1.201 |
| ff_cold | 17.04 / 16.30 | 7.56 / 8.22 | 1.054 / 1.054 | 1.052 / 0.628 (both) | 34.09 / 34.09 | 1.162 / 1.162 |

Each cell gives schematic / extracted core. The extracted core's wiring costs
0.5 to 0.9 dB of gain and raises the noise estimate by the same ratio; the
common mode, VLG and the trim figures do not move.

The benches outside CI are recorded in the repository: the crossings
(`make crossings`, doc/crossings.csv, every row met at the six crossings) and
the operating points (`make operating`, doc/operating.txt). Both are
summarised in doc/design_review.rst with the review's cases.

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
specification, beside ngspice 45, Verilator, Icarus Verilog, Magic, netgen,
KLayout's Python module (in `$PYTHON_EXE`) and Python 3 with NumPy, pytest and
gdstk. On a fresh machine of this project's kind these two commands do all the
set-up:

```
make run     # the whole mixer at typical: search, load the code, mix a 2.41 GHz tone
make test    # the project's tests, the layout, then signoff run on each configuration, then signoff/pending
```

`.ci/run` calls `make test`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which `make test` prints.

To run one bench at one corner while you work:

```
signoff sim signoff/arclo.toml gain --corner tt
signoff sim signoff/arclo.toml replica --corner ss_cold,ff_cold
signoff sim signoff/arclo.toml trim --corner ff_hot --at vdd=1.62,1.98 --samples 2
```

Add `--schematic` to simulate the core's schematic instead of its extracted
layout. `make layout` redraws the core, `make crossings` and `make operating`
run the records kept outside CI.

### CI time

| bench | runs | CPU-minutes |
|---|---|---|
| cal | 8 | 42.4 |
| trim | 24 | 27.9 |
| noise | 4 | 11.8 |
| gain | 4 | 10.3 |
| comp | 20 | 3.3 |
| startup, replica, ifbw, idd | 13 | 2.7 |
| faults, pytest, logic, layout, arclo_core | | about 3 |

The runs of each bench add up the time from each one-thread run's deck to its
log in that CI run; /usr/bin/time gave 101 CPU-minutes of user time for the
whole of `.ci/run`, 14 minutes of wall time on 8 cores. On 2 cores that is
about 55 minutes.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog block |
| top/ | the hard block `arclo`; `arclo_cshort` (analog blocks with the coupling capacitors shorted, for ifbw, noise and the kick bench); the co-simulated search |
| logic/ | the search (`arclo_cal.sv`), its d_cosim wrapper and Icarus benches |
| layout/ | the gdstk script of the mixer core and its picture |
| benches/ | plain ngspice decks, one for each figure |
| tools/ | gm/ID tables from ngspice sweeps (`make gmid`, written to build/gmid), bench measurements, the crossing runner |
| tests/ | pytest tests; cases/ holds the project's own test decks, faults/ the planted bugs |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/, design/ | configurations for `signoff sim` alone: the crossing corners, and the operating-point benches |
| doc/ | design review table, comparator figures, crossing and operating records, notes on design failures |

## Status

Every transistor row of the specification is met at the four corners, with
the core extracted, and at the six crossings. The Verilog-A model and its rows
(offset over the mismatch run, IIP3, model agreement, the search bench around
the model), the OpenROAD flow and the datasheet are not built yet. Two
findings of the last review stay open: the load PMOS runs saturated rather
than in triode, and the replica's own mismatch moves the IF common mode by 16
to 27 mV sigma. Each stands in `signoff/pending` with its reason.
