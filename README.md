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
    |     arclo_replica: one whole branch of the core (tail, pair, quad on the LO, 4 load units, R_L, DAC share)
    |                    two-stage Miller amplifier drives VLG
    |                                        | VLG
 RFP RFN -> arclo_rfin (MIM C_c, res_high_po) -> arclo_core: LVT pair, tails, LVT quad,
                                                  loads = 4 LVT PMOS 15/3 (VLG) // 10.9 k  ==> IFP IFN
            arclo_trimdac (6 bit; I_u = 40% dVt/R_poly + 60% copy of IREF) ==> IFP IFN   (1 pF, 20 k)
            arclo_comp (StrongARM + SR latch, clock gated by COMP_EN) <== IFP IFN
 CLK RST_N LOAD CODE_IN -> arclo_cal (SAR, one bit every two cycles) -> CODE[5:0], DONE
```

The mixer core (arclo_core: tails, pair, quad and loads) and the replica
(arclo_replica) are drawn (layout/arclo_core.py and layout/arclo_replica.py,
short gdstk scripts; pictures in doc/arclo_core.png and doc/arclo_replica.png).
Each passes DRC, LVS and extraction in its own configuration
(signoff/arclo_core.toml, signoff/arclo_replica.toml), and every bench that
includes either simulates its extracted netlist ("extracted" below). The other
blocks are simulated from their schematics. Until the hard block's top level
is drawn, each block's VDD and VSS reach one star point at the core's supply
pins through the strap planned for it, with the drops inside the drawn blocks
taken by hand (top/arclo_rails.spice); the replica copies the core open loop,
so a rail offset between them would move the IF common mode about 19 mV a
millivolt.

The loads are saturated LVT PMOS devices in parallel with res_high_po, not
the triode PMOS loads that the specification names. A triode PMOS cannot hold
the IF common mode in its window over 1.62 to 1.98 V at a fixed branch
current: at ss_cold the least current it carries in triode at 1.98 V is 1.42
to 1.46 times the most it carries at 1.62 V for L 1 to 4 um. With the common
mode as far toward the edges of its 0.95 to 1.15 V window as its 3-sigma
spread allows, the best figure is 0.98, for a 1.75/0.35 um device judged by
V_SG - |V_th|; by BSIM4's own V_dsat that device, like every other size, is
not in triode at 1.62 V at ss_cold (`make triode`, doc/triode_ratio.txt). The
triode wording is listed as out of reach in signoff/pending.

The replica is one whole branch of the core, device for device. Its own
mismatch against the core's moves the IF common mode open loop, so the tail
fingers are 9/3 um and the load units 15/3 um for area; the common mode's
sigma over mismatch is 5.6 to 7.0 mV (CI run of 16b328e; 8.3 to 11.7 mV on
another draw, the CI run of c0c857a), and `make mismatch` (doc/cm_mismatch.txt)
gives each device group's part of it.

![arclo_core layout](doc/arclo_core.png) ![arclo_replica layout](doc/arclo_replica.png)

## Results

Figures from `signoff run` in `.ci/run` on a clean clone of commit 16b328e,
with an empty HOME: SIGNOFF PASS on the three configurations, 27 of 27 rows of
signoff/arclo.toml met with faults 3 of 3 caught, signoff/arclo_core.toml 2 of
2 and signoff/arclo_replica.toml 2 of 2, each with its layout fault caught. The
run took 29.4 minutes of wall time on 8 cores and 210 CPU-minutes of user time
(see CI time); the clean-clone run of 5efcb69 (the crossing runner's fix and
these docs) gave the same figures in 26.6 minutes and 189 CPU-minutes. The mixer core and the replica are their extracted layouts with
their wiring capacitance in every bench that includes them ("extracted"); the
bias, input network, trim DAC and comparator are schematics. "Model" rows come
from the Verilog-A model, its parameters from block simulations on the
extracted blocks at the same corner. Worst is over the four corners (tt;
ss_cold 1.62 V, -40 C, passives high; ff_hot 1.98 V, 105 C, passives low;
ff_cold 1.98 V, -40 C, passives low) and the fixed-seed mismatch samples where
a row has them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: whole chain at typical (search, load, mix) | >= 6 dB | 16.19 dB | tt | met, extracted |
| conversion_gain: RF pins to IF at 10 MHz, after calibration | >= 6 dB | 13.73 dB | ff_hot (17.92 at ss_cold) | met, extracted |
| if_bandwidth: IF -3 dB, quad held | >= 20 MHz | 24.76 MHz | ss_cold | met, extracted |
| core_bandwidth: the drawn core alone (signoff/arclo_core.toml) | >= 20 MHz | 26.51 MHz | ss_cold | met, extracted |
| replica_drawn_phase_margin: the drawn replica alone (signoff/arclo_replica.toml), the other blocks schematics | >= 60 deg | 64.0 deg | ff_hot | met, extracted |
| input_noise at 5 MHz (an estimate from .noise) | <= 15 nV/rtHz | 13.98 nV/rtHz | ff_hot | met, extracted |
| offset_trim: IF offset after the search, 2 samples a corner | <= 10 mV | 1.48 mV | ss_cold sample 1 | met, extracted |
| offset_pretrim: IF offset before trim (reported) | none | -6.26 to 15.53 mV | 8 samples | reported, extracted |
| offset_trim_model: after the search on the model, 12 samples a corner | <= 10 mV | 1.87 mV | ss_cold sample 5 | met, model fed by the extracted blocks |
| offset_trim_stretch (stretch) | <= 5 mV | 1.87 mV | ss_cold sample 5 | met, model |
| cal_time: reset release to DONE, 2 samples a corner | <= 320 ns | 265.3 ns | every corner | met, extracted |
| supply_current at tt | <= 1 mA | 0.656 mA | tt | met, extracted |
| trim_range: span each side of mid code at 1.62 V, levels with the LO running, 2 samples | >= 30 mV | 32.37 mV | ff_hot, sample 1 | met, extracted |
| trim_lsb: largest step, 1.62 to 1.98 V, levels with the LO running, 2 samples | <= 1.5 mV | 1.382 mV | ss_cold, 1.98 V, sample 2 (code 11 to 12) | met, extracted |
| comparator_offset: sigma of 20 samples | <= 2 mV | 0.759 mV | tt | met, schematic |
| replica_phase_margin (double injection), quad held | >= 60 deg | 63.7 deg | ff_hot | met, extracted |
| replica_phase_margin_crossing (the project's row): LOP and LON at the LO common mode | >= 60 deg | 63.8 deg | ff_hot | met, extracted |
| startup_settle: IF common mode within 10 mV, IREF flowing before VDD rises, 100 ns supply ramp | <= 1000 ns | 806 ns | ss_cold | met, extracted |
| if_common_mode, quad held: mean +- 3 sigma of 12 samples | 0.95 to 1.15 V | 1.046 to 1.088 V | ss_cold | met, extracted |
| model_gain: model against transistors, conversion gain | <= 1 dB | 0.133 dB | ff_hot (0.097 to 0.133) | met, model |
| iip3: two tones at 2.410 and 2.411 GHz, 100 ohm differential | >= -8 dBm | -6.12 dBm | ff_cold (-3.70 at ff_hot) | met, model |
| iip3_model_fit (the project's row): the model's IIP3 in closed form from its pair sweep and coupling | >= -8 dBm | -5.97 dBm | ff_cold (-3.53 at ff_hot) | met, model |
| iip3_stretch (stretch) | >= -3 dBm | -6.12 dBm | ff_cold | missed, model |
| logic_bench: search around the model in d_cosim, 336 checks | 0 failures | 0 | tt | met, model |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | met |
| flow_violations, flow_setup_slack, flow_hold_slack (sky130hd, 20 ns, 5% derate) | 0, >= 0, >= 0 | 0, 6.86 ns, 0.122 ns | setup slow, hold fast | met |
| replica_copy_error (the project's row), nominal devices | within +-10 mV | -0.070 mV | ss_cold | met, extracted |
| replica_copy_error_sigma (the project's row): sigma of 12 samples | <= 15 mV | 5.60 mV | ss_cold | met, extracted |
| vlg_low_margin, vlg_high_margin (the project's rows) | >= 0.1 V | 0.396 V, 0.540 V | ss_cold, ff_hot | met, extracted |

The IF common mode at each corner, mean and sigma over the 12 samples (from
the mean +- 3 sigma that signoff judges), and the copy error's sigma: tt
1.069 V, 6.1 mV, 4.5 mV; ss_cold 1.067 V, 7.0 mV, 5.6 mV; ff_hot 1.069 V,
5.6 mV, 3.9 mV; ff_cold 1.065 V, 6.2 mV, 4.5 mV. The replica's new devices
redrew every later device's mismatch in CI's fixed seeds, so these samples are
another chip than those of the run before; twelve samples fix a sigma only to
about 20%. The nominal copy error is -0.07 to +0.03 mV with the rail include
and +0.20 to +0.21 mV without it (signoff sim of replica_op, --samples 0, and
--at rails=0). The phase margin, held and at the LO crossing: tt 66.1 and
66.1 deg, ss_cold 72.5 and 73.6 deg, ff_hot 63.7 and 63.8 deg, ff_cold 66.4 and
66.4 deg.

The trim rows in operation at each corner (span at 1.62 V, least of two
samples, and its margin over 30 mV; largest step at any supply and its margin
under 1.5 mV): tt 36.43 mV (21%), 1.310 mV (13%); ss_cold 38.97 mV (30%),
1.404 mV (6.4%); ff_hot 32.35 mV (7.8%), 1.182 mV (21%); ff_cold 34.27 mV
(14%), 1.217 mV (19%).

The model against the transistors at each corner (conversion gain model /
transistors, error, IIP3 from the model's two-tone run, in closed form, and on
transistors from `make twotone`): tt 16.10 / 16.22 dB, 0.129 dB, -5.01, -4.76
and -4.24 dBm; ss_cold 17.85 / 17.95 dB, 0.097 dB, -6.03, -5.85 and -6.11 dBm;
ff_hot 13.64 / 13.77 dB, 0.133 dB, -3.71, -3.54 and -3.57 dBm; ff_cold 16.48 /
16.60 dB, 0.116 dB, -6.15, -5.97 and -5.35 dBm.

The planted faults are all caught: the replica amplifier's inputs swapped
(VLG rails, caught by vlg_high_margin), the reference diode drawn as LVT (the
starved pair takes the model's closed-form IIP3 below -8 dBm at ss_cold and
ff_cold, caught by iip3_model_fit), the search's polarity (the Icarus bench)
and one quad finger's gate on the wrong LO phase (LVS of the core).

### The model

model/arclo_mixer.va is event-free and compiled by OpenVAF. At each corner the
model bench (tools/model.py) takes its parameters from three block runs on
transistors and none from the chain's conversion gain: the pair's DC sweep
with the quad held and the IF clamped (gm1, gm3, the sign, and a DC sweep of
the LO for the quad's switching edge); the pair and quad with a 2.45 GHz tone
on the gates, the LO running and the IF clamped (the conversion at 2.4 GHz);
and the whole analog block at code 32 (the coupling from the pins to the
gates, and with the LO running the IF load from a 40 MHz test current, the
pre-trim offset and each DAC bit's current, from the levels at code 0 and at
each bit alone; offset_mc takes the bits held). It then compares a 2.41 GHz
transient of the model with one of the transistors over the gain bench's
window, and runs the two-tone test on the model.

The IIP3 follows from the pair's sweep alone. The quad and the load are linear
in the pair's current, so IM3 against the fundamental at the IF is what it is
at the pair: the intercept at the gates is sqrt(4/3 gm1/|gm3|) of differential
peak voltage, referred to the pins by the coupling ratio and to 100 ohm. At
ff_cold (gm1 3.65 mS, gm3 -112 mA/V^3, coupling 0.928) that is -6.0 dBm,
against -6.2 dBm from the two levels (-35 and -25 dBm) of the two-tone run. The
short bench model_pair gives that closed form at every corner from the pair's
sweep and the coupling alone, and the project's row iip3_model_fit holds it to
the same -8 dBm; the planted model fault is aimed at it.

`make twotone` (outside CI, doc/twotone.txt) runs the same two-tone test on
transistors, extracted core, at -27 and -21 dBm a tone: -4.24, -6.11, -3.57
and -5.35 dBm at tt, ss_cold, ff_hot and ff_cold, so the model is 0.76 and
0.82 dB pessimistic at tt and ff_cold and within 0.13 dB at the other two.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, AC-coupled inside through 2 pF a side |
| LOP, LON | input | LO, DC-coupled to the quad: 0.8 Vpp a side around 1.0 V |
| IFP, IFN | output | IF, common mode near 1.05 V; rated for 1 pF to VSS each and 20 kohm across |
| IREF | input | 50 uA into a diode-connected NMOS |
| CLK | input | 50 MHz calibration clock |
| RST_N | input | low holds the search; its rise starts it. RST_N must stay low until 1 us after VDD and the LO are valid, with IREF flowing before VDD rises |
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
layout. `make layout` redraws the core. `make crossings`, `make operating`,
`make ranges`, `make twotone`, `make mismatch` and `make triode` run the records
kept outside CI (doc/crossings.csv, doc/operating.txt, doc/ranges.txt,
doc/twotone.txt, doc/cm_mismatch.txt, doc/triode_ratio.txt), and `make plots` draws the datasheet's
plots from the last `make signoff` (it installs matplotlib).

### CI time

| bench | runs | CPU-minutes (16b328e) | before the replica was drawn (34e5f2d) |
|---|---|---|---|
| trim | 24 | 53.7 | 56.1 |
| cal | 8 | 39.1 | 39.0 |
| startup (12 samples a corner) | 52 | 28.8 | 28.4 |
| offset_mc | 48 | 27.8 | 24.3 |
| model | 4 | 17.1 | 16.1 |
| gain | 4 | 13.4 | 12.4 |
| noise | 4 | 13.1 | 11.6 |
| model_pair | 4 | 4.3 | 3.5 |
| replica_op (12 samples a corner) | 52 | 3.9 | 3.3 |
| comp | 20 | 2.6 | 3.2 |
| replica, ifbw, idd, logic, flow, reset | 19 | 4.2 | 3.9 |
| faults (75 s of wall time), pytest, layout, the core's and the replica's configurations | | the rest | |

The runs of each bench add up the time from each one-thread run's first file
to its last in the clean-clone CI run of 16b328e (eight runs at once, so over
their CPU time); /usr/bin/time gave 210 CPU-minutes of user time for the whole
of `.ci/run` and 29.4 minutes of wall time on 8 cores (34e5f2d, before the
replica was drawn: 203 CPU-minutes and 28.5 minutes). On 2 cores that projects
to about 108 minutes against CI's 120. The next clean-clone run, of 5efcb69,
with the same benches, took 189 CPU-minutes and 26.6 minutes: on this machine
the same work varies by about 10% from run to run. The last clean-clone run,
of bd7fbc7 (the replica's VDD strap at 0.224 ohm for its redrawn drop, comments,
one shared layout helper with both GDS files unchanged byte for byte), ended
SIGNOFF PASS on the three configurations but took 35.0 minutes and 247
CPU-minutes: over the 30 minutes aimed at. Its benches slowed unevenly against
the run before (trim 53.7 to 70.8 and start-up 28.8 to 37.7 CPU-minutes, cal
39.1 to 38.9) for the same netlists but one strap resistance, which points at
the machine's load rather than the change; it was not run again. Its nominal
copy error is -0.17 to -0.02 mV. The clean-clone run of 13ebde4 (documents and
one bench comment, the netlists of bd7fbc7) ended SIGNOFF PASS on the three
configurations but took 97.0 minutes and 700 CPU-minutes, far over the 30
minutes aimed at; at that speed 2 cores would not finish within CI's 120. Every
bench slowed by 2 to 4 times against 16b328e (cal 128.6, trim 205.9, start-up
115.9, comp 5.2 CPU-minutes, counted as above), and comp's 20 runs at tt alone
on the otherwise idle machine afterwards took 6.4 CPU-minutes by the same count
(2.6 in 16b328e's CI) and gave the same 0.759 mV: this machine ran each
simulation slower. The clean-clone run of 9b9a653 (one review cell and this paragraph changed)
ended SIGNOFF PASS on the three configurations in 94.1 minutes and 679
CPU-minutes (cal 137.6, trim 191.0, start-up 98.6, comp 4.5). The extracted replica holds 208
devices against the schematic's 148 (34 end dummies, and the amplifier's
second stage and inputs as separate fingers); its dummies were cut from 94 by
drawing its long units in longer rows (doc/failures/layout_replica_rows.rst).
The run before that took back CPU where the figures hold: the noise bench's
gain transient runs at ngspice's default tolerance with KLU (the same gain and
noise at tt in 70% of the CPU time), the trim bench's running levels at the
default tolerance (steps within 0.07 uV, span within 1.4 uV, 89% of the
transient's time), and the model pair's operating points go straight to gmin
stepping (the same gm1 and gm3 to 1e-10 in 80% of the time). Two more levers
were measured and left out: a 4 ns step limit in the start-up run saved 13% at
tt and nothing at ss_cold, and ending it at 1200 ns instead of 1600 ns would
move the common mode it reads by up to 1.7 mV (ss_cold, sample 7: 1.0778 V at
1200 ns, 1.0762 V at 1600 ns, still drifting). A 60 ps or a 20 ps step limit
in the cal run cost more than its 30 ps (337 and 308 against 250 CPU-seconds
at tt). signoff starts the benches in the order of the rows, so the model
bench's four runs of about 4.4 minutes start last and set the end of the run.

The aim of about 160 CPU-minutes was set on another machine, where a
clean-clone run of 88ea299 took 20.8 minutes and 150 CPU-minutes; on this
machine about the same benches (the CI run of c0c857a) took about 184
CPU-minutes without the model fault's runs that hit their limit, so this
machine's figures run about 1.2 times that machine's. 210 here is about 170
there.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog block |
| top/ | the hard block `arclo`; `arclo_analog` (the analog blocks with the code and comparator enable as pins, for the model's block runs and offset_mc); `arclo_cshort` (coupling capacitors shorted, for ifbw, noise and the pair's sweeps); `arclo_rails` (each block's supply straps to one star point, estimated until the top level is drawn, also used by benches/replica.sp); the co-simulated search |
| model/ | the Verilog-A model (OpenVAF) |
| flow/ | the search logic through the stock OpenROAD flow (sky130hd, 20 ns, slow and fast corners, 5% derate) |
| logic/ | the search (`arclo_cal.sv`), its d_cosim wrapper and Icarus benches |
| layout/ | the gdstk scripts of the mixer core and the replica (the replica's takes the core's drawing helpers) and their pictures |
| benches/ | plain ngspice decks, one for each figure |
| tools/ | gm/ID tables from ngspice sweeps (`make gmid`, written to build/gmid), bench measurements, the model bench, offset_mc, the logic bench around the model, the crossing runner, the datasheet plots, the area estimate |
| tests/ | pytest tests; cases/ holds the project's own test decks, faults/ the planted bugs |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/, design/ | configurations for `signoff sim` alone: the crossing corners, the operating-point benches and the two-tone test on transistors |
| doc/ | datasheet, design review table, comparator figures, crossing, operating, range and two-tone records, notes on design failures |

## Status

Every row of the specification is built and run. The rows are met at the four
corners with the core and the replica extracted, and the transistor rows at
the six crossings (make crossings on dc27e7b, doc/crossings.csv); the stretch
row iip3_stretch is not met (-6.1 dBm at ff_cold against -3 dBm; it would
need degeneration and its noise). One item stands in `signoff/pending`: the
specification's triode loads, out of reach as above. The bias, input network,
trim DAC and comparator are not drawn yet. The datasheet is doc/datasheet.md.
