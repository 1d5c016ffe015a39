# ARCLO datasheet

ARCLO is the I-channel downconversion mixer of a 2.4 GHz direct-conversion receiver, one hard
block in SKY130. A double-balanced Gilbert cell (LVT NMOS pair and quad) drives PMOS loads whose
gate voltage comes from a replica of the signal branch, so the IF common mode is held without
common-mode feedback. A 6-bit current-steering trim DAC nulls the IF offset at power-up, set by a
successive-approximation search around a StrongARM comparator.

![Conversion gain over IF frequency](gain_if.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, AC-coupled inside through 2 pF a side, biased inside |
| LOP, LON | input | LO, DC-coupled to the quad: 0.4 V peak a side around 1.0 V |
| IFP, IFN | output | IF; rated for 1 pF to VSS each and 20 kohm across |
| IREF | input | 50 uA into a diode-connected NMOS |
| CLK | input | 50 MHz calibration clock |
| RST_N | input | low holds the search; its rise starts it |
| LOAD | input | high: the DAC takes CODE_IN instead of the search's code |
| CODE_IN[5:0] | input | code to load |
| CODE[5:0] | output | the code in use; a higher code lowers V(IFP) - V(IFN) |
| DONE | output | high once the search has ended, until the next reset |

## Using the block

Apply IREF first, then VDD and the LO, with the RF input idle at its bias. Hold RST_N low until
1 us after VDD and the LO are valid, so that the replica loop has settled (start-up settle 0.81 us
at the corners, CI run of 16b328e, and 0.85 us at the worst crossing, make crossings on dc27e7b,
both with IREF flowing before VDD rises and a 100 ns supply ramp). The 1 us hold and the 0.81 us
settle hold only in that order: with IREF rising together with VDD, or returning while VDD is up,
the IF common mode was seen failing to settle within 1 us.
Then release RST_N. The search frees itself on the second CLK rising edge, decides one bit every
two cycles and raises DONE on the fourteenth edge, 265 ns after release at 50 MHz. The comparator
is clocked only while the search runs, so no calibration clock reaches the IF after DONE.

To keep a code across power cycles, read CODE after DONE and later drive it on CODE_IN with LOAD
high. LOAD is a multiplexer after the search register: it takes effect at once, in reset or after
DONE, and the searched code returns when LOAD falls.

## Results

Figures from `signoff run` in `.ci/run` on a clean clone of commit 16b328e (signoff/arclo.toml, and
signoff/arclo_core.toml and signoff/arclo_replica.toml for the drawn blocks' own rows).
"Extracted" means the mixer core and the replica are their extracted layouts and the other blocks
are schematics;
"schematic" that no drawn block is involved; "model" that the figure comes from the Verilog-A
model with its parameters from block simulations at that corner. Worst is over the four corners and
the fixed-seed mismatch samples where a row has them.

| figure | limit | worst | where | from |
|---|---|---|---|---|
| conversion gain, RF pins to IF at 10 MHz, after calibration | >= 6 dB | 13.73 dB (16.19 at tt, 17.92 at ss_cold) | ff_hot | extracted |
| IF -3 dB bandwidth, quad held | >= 20 MHz | 24.76 MHz | ss_cold | extracted |
| input-referred noise at 5 MHz (an estimate from .noise) | <= 15 nV/rtHz | 13.98 nV/rtHz | ff_hot | extracted |
| IF offset after trim, 2 samples a corner | <= 10 mV | 1.48 mV | ss_cold | extracted |
| IF offset after trim, 12 samples a corner | <= 10 mV | 1.87 mV | ss_cold | model, fed by extracted |
| IF offset before trim, 8 samples | reported | -6.26 to 15.53 mV | | extracted |
| calibration time from reset release | <= 320 ns | 265.3 ns | every corner | extracted |
| supply current, tt, 1.8 V, 27 C | <= 1 mA | 0.656 mA | tt | extracted |
| trim span each side at 1.62 V, LO running | >= 30 mV | 32.37 mV | ff_hot | extracted |
| largest trim step, 1.62 to 1.98 V, LO running | <= 1.5 mV | 1.382 mV | ss_cold, 1.98 V | extracted |
| comparator offset, sigma of 20 samples | <= 2 mV | 0.759 mV | tt | schematic |
| IIP3, tones at 2.410 and 2.411 GHz, 100 ohm differential | >= -8 dBm | -6.12 dBm (-3.70 at ff_hot) | ff_cold | model |
| IIP3 of the model in closed form from its parameters | >= -8 dBm | -5.97 dBm (-3.53 at ff_hot) | ff_cold | model |
| model gain against the transistors | <= 1 dB | 0.133 dB | ff_hot | model and extracted |
| replica loop phase margin, quad held and at the LO crossing | >= 60 deg | 63.7 deg | ff_hot | extracted |
| start-up settle of the IF common mode, IREF flowing before VDD rises, 100 ns supply ramp | <= 1000 ns | 806 ns | ss_cold | extracted |
| IF common mode, quad held, mean +- 3 sigma of 12 samples | 0.95 to 1.15 V | 1.046 to 1.088 V | ss_cold | extracted |
| IF common mode's sigma over mismatch (replica copy error) | <= 15 mV | 5.6 mV | ss_cold | extracted |
| search bench around the model | 0 failures | 0 of 336 checks | tt | model |
| search logic after the stock flow: violations, setup, hold slack | 0, >= 0, >= 0 | 0, 6.86 ns, 0.122 ns | slow, fast | flow |
| drawn core's own IF bandwidth | >= 20 MHz | 26.51 MHz | ss_cold | extracted |
| drawn replica's own loop phase margin | >= 60 deg | 64.0 deg | ff_hot | extracted |
| replica copy error, nominal devices | within +-10 mV | -0.070 mV (+0.20 to +0.21 mV without the rail include) | ss_cold | extracted |

The stretch rows: IIP3 of -3 dBm is not met (-6.12 dBm); an offset after trim of 5 mV is met
(1.87 mV on the model). The IF common mode is 1.065 to 1.069 V on average at the four corners,
with a sigma of 5.6 to 7.0 mV over mismatch in this draw (8.3 to 11.7 mV in the CI run of c0c857a,
whose samples drew another chip).

## Corners

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |

Every row also holds at the six crossings (slow and hot at low supply, fast and hot at low supply,
slow and cold with resistors low, fast and hot with resistors high, and both skewed processes) in
`make crossings` (doc/crossings.csv, 42 runs, none failed, run at commit f72c42e's cells).

## Operating range of each input

Each input was swept by `make ranges` (doc/ranges.txt) at the four corners, nominal devices,
extracted core, on the benches it moves, on the cells of commit f72c42e. The limits below are those where every swept row held.

| input | nominal | swept | holds | what limits it | benches |
|---|---|---|---|---|---|
| LO common mode | 1.0 V | 0.90 to 1.10 V | 0.90 to 1.06 V (0.92 to 1.04 V at 3 sigma of mismatch: with the 11.7 mV sigma of the extracted core in the CI run of c0c857a, the mean - 3 sigma at 0.91 V is about 0.949 V) | the IF common mode follows the LO common mode plus 67 to 73 mV and leaves 1.15 V at 1.10 V (1.173 V at tt); its 3 sigma of mismatch is up to 31 mV | replica, startup, gain (0.94 and 1.06 V) |
| LO amplitude, peak a side | 0.4 V | 0.3 to 0.5 V | 0.3 to 0.5 V | gain falls 0.3 dB at 0.3 V at tt and ff_hot; the replica is unmoved | replica, startup, gain |
| IREF | 50 uA | 40 to 60 uA | 45 to 55 uA | every swept row holds; at 40 and 60 uA only the replica and start-up were swept, and the phase margin is 60.5 deg at 60 uA at ss_cold | replica, startup, trim and gain (45 and 55 uA) |
| CLK | 50 MHz | 45.5 to 62.5 MHz | 45.5 to 62.5 MHz | DONE comes 291 ns after release at 45.5 MHz, against 320 ns | cal |

Across the LO common-mode range the VLG margins stay 0.38 V or more, the phase margin 63.7 deg
or more and the replica's copy error within 5.3 mV. The IF common mode is 1.07 V at the nominal LO.

## The model

model/arclo_mixer.va is an event-free Verilog-A model (OpenVAF) with the transconductor and its
cubic term, a tanh switching function of the LO, the IF load and pole, the IF common mode, the
pre-trim offset, the DAC's current for each bit and the comparator with its offset. Its parameters
come, at each corner, from three block simulations on transistors (tools/model.py):

- the pair's DC sweep with the IF clamped and the quad held gives gm1 and gm3, and with the gates
  held apart a DC sweep of the LO gives the quad's switching edge;
- the pair and quad with a 2.45 GHz tone on the gates, the LO running and the IF clamped give the
  conversion at 2.4 GHz;
- the whole analog block at code 32 gives the coupling from the RF pins to the gates (.ac), and
  with the LO running the IF load (from a 40 MHz test current), the pre-trim offset and each DAC
  bit's current (the levels at code 0 and at each bit alone, over that load). The mismatch run of
  the offset (offset_mc, 48 samples) takes the bits' currents from held operating points instead,
  to keep its cost down.

The IIP3 follows from the first alone: the switching and the load are linear in the pair's
current, so the intercept at the gates is sqrt(4/3 gm1/|gm3|), referred to the pins through the
coupling ratio. A short bench (model_pair) gives that closed form at every corner, and the row
iip3_model_fit holds it to -8 dBm as well: -4.76, -5.85, -3.54 and -5.97 dBm at tt, ss_cold,
ff_hot and ff_cold (`signoff sim signoff/arclo.toml model_pair`, commit b326d77), against -5.01,
-6.03, -3.70 and -6.16 dBm from the model's two-tone run at -35 and -25 dBm. The model
matches magnitude and sign; the RF path's phase (about 80 degrees at 2.41 GHz) and the RF input's
admittance (0.16 dB at the bench's 50 ohm) are not modelled.

The model's IIP3 stands beside a two-tone run on transistors (`make twotone`, doc/twotone.txt:
extracted core, nominal devices, -27 and -21 dBm a tone, IM3 at 9 and 12 MHz over 1 us). The model
is pessimistic by 0.76 dB at tt and 0.82 dB at ff_cold, and within 0.13 dB at ss_cold and ff_hot.

| corner | transistors, two-tone (dBm) | IM3 slope (dB/dB) | model, two-tone (dBm) | model minus transistors (dB) |
|---|---|---|---|---|
| tt | -4.24 | 2.93 | -5.00 | -0.76 |
| ss_cold | -6.11 | 2.88 | -6.03 | +0.08 |
| ff_hot | -3.57 | 2.98 | -3.70 | -0.13 |
| ff_cold | -5.35 | 2.87 | -6.17 | -0.82 |

That record ran on the cells before the DAC master went from 69 to 67 units; the change moved the
transistors' figure at ff_hot, -27 dBm, by 0.02 dB.

![Two-tone test](twotone.png)

## Loads and the IF common mode

Each IF node is loaded by four LVT PMOS units of 15/3 um, saturated, in parallel with a 10.9 kohm
res_high_po. The specification names triode PMOS loads, and that wording is not met: a triode
PMOS cannot hold the common mode near 1.05 V from 1.62 to 1.98 V at a fixed branch current. At
ss_cold the least current a PMOS carries in triode at 1.98 V is 1.42 to 1.46 times the most it
carries at 1.62 V with its gate at 0.15 V, whatever its W/L at L 1 to 4 um. With the common mode
as far toward the window's edges as its 3-sigma spread allows, the best is 0.98 (1.75/0.35 um, by
V_SG - |V_th|), a device that BSIM4's V_dsat puts out of triode at 1.62 V; by V_dsat no size is in
triode there (`make triode`, doc/triode_ratio.txt, schematic).

The units' gate voltage VLG comes from a replica of one whole branch of the core (28 tail
fingers, 16 pair fingers, 8 quad fingers on each LO phase, four load units and the load resistor),
whose node a two-stage amplifier holds about 65 mV above the LO's common mode. The replica copies
the core open loop, so its own mismatch moves the IF common mode; the tail fingers (9/3 um) and the
load units are sized for it. `make mismatch` (doc/cm_mismatch.txt) gives each device group's part
of the common mode's sigma. The replica also carries the DAC's common-mode share: 31.5 of the DAC's
own 1.05/20 um units (31, and two in series for the half), so its node takes the current that the
DAC puts on each IF side at every corner. The replica is drawn (layout/arclo_replica.py) with its
tail, pair, quad and load fingers as the core's, the amplifier's input pair in common centroid
(AABBBBAA) and its tail and load sources on wide straps to one supply point each; each block's
supplies reach one star point at the core's pins through an estimated strap
(top/arclo_rails.spice) until the top level is drawn.

## Trim DAC

The DAC steers 63 units between IFP and IFN, each a copy of the 67 master units' current. With the
LO running, both devices of a quad pair conduct at each crossing and bring each step to 0.73 to
0.83 of its held value (trim bench, CI runs of ff34248 and 16b328e), so the span and the step are quoted in operation. The trim bench
sweeps the 64 codes with the quad held, then runs the LO and reads the levels at codes 0, 31, 32 and
63 and at both codes of the held sweep's three largest steps, each the mean of 12 LO periods.
The span is the smaller distance from the mid point (codes 31 and 32) to either end. Both rows are
designed for 5% margin: at least 31.5 mV of span at 1.62 V and at most 1.425 mV of step.

![Trim DAC transfer, quad held](trim.png)

![IF offset before and after trim](offset.png)

## Area and power

| part | area | source |
|---|---|---|
| mixer core (arclo_core, drawn) | 8172 um^2 (56.2 x 145.4 um) | signoff, drawn layout |
| replica (arclo_replica, drawn) | 18,339 um^2 (231.4 x 79.3 um) | signoff, drawn layout |
| bias, input network, trim DAC, comparator | about 18,300 um^2 | estimate: device area times the drawn core's 2.87, MIM plates as drawn (tools/area.py) |
| search logic (arclo_cal) | 910 um^2 of cells, 945 um^2 with taps, 70 cells | stock OpenROAD flow, sky130hd (flow/) |

The analog supply current is 0.66 mA at tt. The logic draws 50 uW at the slow corner and 73 uW at
the fast corner at 50 MHz with OpenSTA's default activity, from the flow's power report; it runs
only during the search.

![Mixer core layout](arclo_core.png)
