ARCLO design review
===================

The plan was reviewed before any design work by reviewers who had no part in
it, who worked concrete cases through it by reading and calculation. A second
reading of the plan added cases R2-1 to R2-3. The first circuit was then
reviewed as landed, with runs outside CI (cases R3-1 to R3-8), and the repair
that followed, which changed the load and the DAC's bias, was read and run by
a reviewer who had no part in it (cases R4-n). The model, its benches and the
DAC change that the model's runs brought out (cases R5-n) were read by a
reviewer who had no part in them. The built specification was then run
outside the project on the landed cells (cases R6-n), and the work orders that
followed were read against the lock and the project (cases R7-n), as was
the common-mode work, with probe runs (cases R8-n); the cases
taken up so far are listed, and the others stay open for the work that
follows. Each finding below names its
fix, or the reason for none, and the row, bench or run that covers it.
Figures quoted here come from the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - DR-1
     - serious
     - At ss, -40 C, 1.62 V a pfet_01v8 triode load needs its gate below 0 V
       (\|Vt\| near 1.14 V), so the IF nodes collapse.
     - Loads and the replica load are pfet_01v8_lvt; VLG comes from a
       two-stage amplifier that swings from 0.15 V to VDD - 0.15 V.
     - replica bench (vlg_v, vlg_margin_v); rows if_common_mode and
       conversion_gain at ss_cold
   * - DR-2
     - serious
     - At ff, 105 C the tails lose V_DS headroom and the replica, fed from a
       saturated mirror, misses it: IF common mode 1.11 to 1.21 V.
     - The replica is a 1:4 copy of the whole branch (tail, pair, quad device,
       load, DAC share); the tails run at gm/ID 12 with L 1 um; the gate-bias
       string sets the tails' V_DS through a pair-density device over a
       res_high_po segment. The string current is a threshold difference over
       res_high_po (arclo_bias), so the segment's drop holds over resistor
       corners.
     - row if_common_mode; startup bench prints tail_vds_v
   * - DR-3
     - moderate
     - With source degeneration the 4kT R_S term and the loads' channel noise
       push the estimate to 15.3 nV/rtHz.
     - No degeneration. The load PMOS now carries 36 to 72% of the load
       current (R3-1) and gives 3.5 of the 13.9 nV/rtHz at ff_hot; the wider
       pair (R3-4) pays for it.
     - row input_noise; benches/noise_parts.sp (make operating)
   * - DR-4
     - moderate
     - At ss, -40 C a narrow quad device needs V_GS 0.72 V at 75 uA, which
       pushes the pair into triode at each LO crossing.
     - Quad devices 24 um at L 0.15 um. With the held quad at 162 uA and body
       effect, V_GS is 0.73 V at tt and 0.82 V at ss_cold (operating bench).
       The case is the LO crossing: there the transient gain bench gives the
       pair's least V_DS as 0.164 V at ss_cold (0.238 V at tt, 0.328 V at
       ff_hot, 0.241 V at ff_cold; pair_vds_min_v, clean-clone CI run of
       34e5f2d, extracted core). The held quad's 0.36 V is not the case.
     - row conversion_gain at ss_cold; gain bench pair_vds_min_v
   * - DR-5
     - moderate
     - A comparator clocked after DONE kicks 40 to 65 fC into each IF node per
       cycle and puts a 50 MHz spur on the IF.
     - COMP_EN from the search gates the comparator's clock: idle in reset and
       after DONE.
     - rows startup_settle, conversion_gain (comparator idle); logic tests
   * - DR-6
     - serious
     - With R_L 9 k the LSB reaches 1.53 mV at res high, 105 C, 1.98 V, and
       at R_eff 3.0 k the range at 1.62 V is 28.4 mV.
     - R_L 8 kohm a side, later 10.9 kohm with a unit current that follows
       R_L in parallel with 10 kohm (R3-1, R3-3).
     - rows trim_range, trim_lsb at every corner; crossing runs
   * - DR-7
     - serious
     - With I_u fixed by IREF, range and LSB leave a +-3% window for I_u over
       corners.
     - I_u was the threshold difference of nfet_01v8 and nfet_01v8_lvt at
       equal density over res_high_po. Since R3-3 it is 44% that current and
       56% a fixed copy of IREF, the ratio of 1/R_L to the IF load's fixed
       1/10 kohm, so the step follows R_eff rather than R_L.
     - rows trim_range, trim_lsb at every corner
   * - DR-8
     - moderate
     - Compensated by the load gates alone, the replica loop has 30 to 48 deg
       of phase margin at res high, 105 C, 1.98 V.
     - Miller compensation of the two-stage amplifier (2 pF with a nulling
       resistor).
     - row replica_phase_margin
   * - DR-9
     - serious
     - With an nfet_01v8 pair, 1/f noise dominates at 5 MHz: 25 to 29 nV/rtHz.
     - nfet_01v8_lvt pair, gm/ID 15, W*L 11.2 um^2.
     - row input_noise
   * - DR-10
     - moderate
     - A 13 um^2 StrongARM input pair with 1 um^2 latch pairs gives an offset
       sigma near 3.2 mV; a SAR can leave 1 LSB.
     - Input pair W*L >= 30 um^2, latch NMOS >= 6 um^2, PMOS >= 4 um^2; 1 LSB
       in the after-trim budget.
     - rows comparator_offset, offset_trim
   * - DR-11
     - moderate
     - Driven at the RF pins, the IF bandwidth bench sees the coupling
       high-pass and can never fail.
     - ifbw and noise use a composition with the coupling capacitors shorted,
       the gates driven through 50 ohm at VG; -3 dB against 100 kHz.
     - row if_bandwidth; tests/test_measure.py (the high-pass trap)
   * - DR-12
     - moderate
     - Start-up with the LO running and comparator ramps cost more CPU time
       than CI has.
     - startup and replica with the quad held; comparator offset by a 12-step
       bisection.
     - CI wall time, recorded with each results table
   * - D-1
     - moderate
     - StrongARM drain nodes rise about 0.5 V above VDD at the start of each
       evaluation (the kit gives 40% of the large pair's channel charge to the
       drain), so a 1.8 V device briefly sees about 2.2 V.
     - A 40 fF MIM capacitor from each drain node to VSS (R3-6): the peak is
       0.23 V over VDD at ff_hot, 0.557 V before.
     - comp bench, overshoot_mv at every corner (doc/comp_review.rst)
   * - D-2
     - moderate
     - Each comparator evaluation pulls the IF common mode down by about 60 mV
       and kicks the difference by up to 16 mV.
     - At the decision instant the kicks of the earlier evaluations leave
       0.10 to 0.24 mV on the IF difference (kick bench, sampled 20 ps before
       each evaluation with the comparator clocked against idle, R3-8); the
       comparator is idle outside the search.
     - row offset_trim (cal bench); benches/kick.sp (make operating)
   * - R2-1
     - serious
     - Released 100 ns after power-up, the search decides while the bias and
       IF common mode still move, and keeps a wrong code.
     - RST_N must stay low until 1 us after VDD and the LO are valid (pin
       table). The cal bench ramps the supply and releases RST_N exactly 1 us
       after the ramp ends.
     - row cal_time, offset_trim (cal bench)
   * - R2-2
     - serious
     - No bench measures conversion gain on the extracted core, so the layout's
       2.4 GHz losses would never be simulated.
     - The core is drawn (layout/arclo_core.py) and signoff/arclo.toml names its
       layout, so every bench that includes the core simulates its extracted
       netlist, with wiring capacitance (parasitics "c").
     - rows conversion_gain, if_bandwidth (extracted core); signoff/arclo_core.toml
       (core_bandwidth)
   * - R2-3
     - moderate
     - Dividing .noise by the gain of the C_c-shorted copy leaves out the
       coupling loss and reads 5% low.
     - The noise bench runs .noise on the shorted copy only and divides by the
       transient gain of the normal block in the same deck.
     - row input_noise
   * - R3-1
     - serious
     - At ff, 1.98 V, -40 C, resistors low, the 8 kohm load resistors carried
       the whole branch current: load PMOS 34 pA, VLG at the rail (1.95 V),
       loop gain below 1, IF common mode 1.091 V set open loop.
     - R_L 10.9 kohm (res_high_po 1.41 x 46 um) and four PMOS units of 5/1 um
       a side, saturated at 1.62 V. The PMOS carries 36% of the load current
       at ff_cold and 55 to 72% elsewhere, VLG is 0.42 V or more inside the
       amplifier's range, and the phase margin is 67 deg or more (R4-1). The unit
       current now follows R_eff (R3-3). The change was read and run by a
       reviewer with no part in it (R4 cases below). doc/failures/replica_ff_cold.rst.
     - rows replica_phase_margin, if_common_mode, vlg_low_margin,
       vlg_high_margin at four corners; operating table below; crossing runs
   * - R3-2
     - serious
     - The core load was one 4 um finger against the replica's 1 um one (ratio
       3.75 at tt, 2.68 at ff_hot), and the replica quad, held at the LO
       common mode, put its pair in triode at ss_cold: the core's IF common
       mode sat 14 to 29 mV below the replica node.
     - The core loads are eight instances of the replica's own unit; every
       matched finger of tails, pair and quad is its own instance in core and
       replica alike (doc/failures/finger_corner_shift.rst); the replica's quad
       is two fingers on LOP and two on LON, so its pair sees the core's own
       drain waveform, held or running; the level shift's sink mirrors DAC
       units (doc/failures/replica_level_shift.rst). Copy error 0.64 to
       0.91 mV on the extracted core.
     - the project's row replica_copy_error (replica.cm_error_mv within
       +-10 mV) at four corners
   * - R3-3
     - serious
     - With the DAC units' mismatch drawn, the largest step at ff_hot, 1.98 V
       was 1.510 and 1.568 mV.
     - Unit current 44% threshold difference over res_high_po and 56% fixed
       copy of IREF (arclo_bias), load PMOS saturated at 1.62 V so R_eff hardly
       moves with supply. Largest step with mismatch 1.378 mV, smallest span
       32.5 mV. doc/failures/trim_step_mismatch.rst.
     - rows trim_range, trim_lsb with 2 samples at four corners; trim at the
       crossings
   * - R3-4
     - serious
     - The noise estimate was 14.58 to 14.66 nV/rtHz at every hot corner and
       15.42 with 25 fF on dp and dn.
     - The pair is 16 fingers of 4/0.25 um a side (gm/ID 16.5 at ff_hot) and
       the tail 162 uA a side, within the specification's "about 150 uA",
       for its gm. With 25 fF estimated on dp and dn the schematic gave
       12.72 nV/rtHz at ff_hot; the extracted core (27 fF wiring on dp and dn)
       gives 13.9.
     - row input_noise on the extracted core at four corners
   * - R3-5
     - moderate
     - The comparator bench's guard prior < 0 voided correct decisions when
       COMP sat 0.3 nV below ground (3 of 20 samples at ss_cold).
     - Every measure starts at -1000, and only that value marks a failed
       measure. doc/failures/comp_decision_guard.rst; comp run at ss_cold and
       ff_cold with all 20 samples (doc/comp_review.rst).
     - row comparator_offset; tests/test_comp_bisection.py
   * - R3-6
     - moderate
     - The StrongARM's dp reached 2.53 V, 0.55 V over VDD, at ff_hot.
     - The bench prints overshoot_mv; 40 fF MIM from each drain node to VSS
       holds it at 230 mV (ff_hot), 143 to 205 mV elsewhere.
       doc/failures/comp_drain_overshoot.rst. The latch nodes op and on still
       rise about 0.17 V over VDD at ff_hot; the bench does not measure them.
     - comp bench at every corner (doc/comp_review.rst)
   * - R3-7
     - moderate
     - The search_polarity fault matched the word "failed", which any pytest
       failure prints.
     - The fault now needs "search at 5.2 mV: code 0, expected 36", a line that
       only a search running to the wrong rail prints.
     - the fault itself (signoff/arclo.toml)
   * - R3-8
     - minor
     - Size comments that did not hold, a committed debug log, a claim of
       review "by hand", and a kick residue of 0.08 mV quoted without its run.
     - Comments rewritten beside each device from the operating bench's
       figures; dbg.log removed; the opening of this file corrected; the kick
       residue measured at the decision instant (D-2, benches/kick.sp).
     - review of the files; make operating
   * - R4-1
     - serious
     - The replica bench took the loop gain as -v(ampo)/v(vlg) across a series
       source, but the gates on VLG are no high impedance beside the
       amplifier's output: that ratio dips to -8.6 dB at 25 MHz and climbs
       back to +26 dB at 10 GHz (ff_hot). By double injection the margin was
       57.8 deg at ss_cold and 57.2 deg at ff_hot where the bench printed 110
       and 66. The first circuit's figures (DR-8: 77 to 84 deg) came from the
       same method.
     - The bench injects a voltage and then a current at the break and the
       post combines both return ratios (tools/measure.py, double_injection,
       tested on a loaded loop with a known answer); phase_margin refuses a
       loop gain that rises above 1 again. The bench carries the top level's
       15 fF on VLG. The Miller capacitor is 5.8 pF (MIM 54 x 54 um): 68.0 deg
       at ss_cold, 69.0 at ff_hot, 67.2 at ff_hot_low_supply and 86 or more
       elsewhere. Not fixed: at ss_cold with IREF at 55 uA the margin is
       50.8 deg (the reviewer's copy with 5.8 pF); the IREF range is for the
       datasheet's operating ranges.
     - row replica_phase_margin at four corners; replica at the six crossings
       (make crossings, doc/crossings.csv)
   * - R4-2
     - moderate
     - The replica copies the core only for nominal devices. With mismatch
       (20 samples) the core's IF common mode minus the replica node has a
       sigma of 15.8 mV (ff_hot) to 26.7 mV (ss_cold), -50.9 to +38.3 mV in
       all. The 7 replica tail fingers and the single replica PMOS unit give
       about 20 mV sigma each, the level-shift mirror about 5 mV, since any
       replica current error appears four times on the core's node. At an LO
       common mode of 0.94 V, 4 of 20 samples at ss_cold put the IF common
       mode below 0.95 V (lowest 0.9415 V).
     - Not fixed yet. The rows if_common_mode and replica_copy_error are judged
       on nominal devices, where the copy error is under 1.2 mV. A replica of
       half a branch (about 40 uA more) or larger replica devices would cut
       the spread; listed in signoff/pending (replica_mismatch).
     - signoff/pending
   * - R4-3
     - moderate
     - The load PMOS runs saturated at every corner and crossing (V_SD -
       V_dsat 0.11 V at ss_hot_low_supply and ff_hot_low_supply, up to 0.68 V
       at ff_cold), while the specification names PMOS triode loads; the gm of
       the saturated load exceeds 1/R_L 3 times at ff_hot and 7 times at
       ss_cold, against the plan's DR-3 budget.
     - Not fixed. The loads stay replica-biased PMOS devices without CMFB, but
       not in triode. A triode load needs a unit current that follows the
       load's own conductance (a copy of the load at VLG at a fixed drop, a new
       loop with its own stability and start-up) to hold the step window over
       supply; listed in signoff/pending (load_triode). The noise, offset and
       common-mode figures below are those of the saturated load.
     - signoff/pending
   * - R4-4
     - moderate
     - Input noise on the extracted core is 13.93 nV/rtHz at ff_hot and 14.16
       at ff_hot_res_high, over the 13.5 aimed at before drawing; the
       saturated load PMOS gives 16.4 of the 65.7 nV/rtHz at the output at
       ff_hot (13.49 without it).
     - None beyond R3-4: the row's limit is 15 and is met at every corner and
       crossing; lower load gm follows with R4-3.
     - row input_noise
   * - R4-5
     - minor
     - The load's mismatch alone gives a differential current sigma of 1.55 uA
       at ss_cold, 7.5 mV sigma of pre-trim offset over R_eff (3 sigma 22 mV),
       against the plan's 20 mV pre-trim budget and a span of 33.7 mV.
     - None yet: the offset after trim is met on the 8 samples (1.38 mV at
       most) and the 48-sample model run will show the tail.
     - row offset_trim; row offset_trim_model (pending)
   * - R5-1
     - serious
     - With the LO running, both devices of a quad pair conduct at each
       crossing and join IFP to IFN, so the IF resistance falls to 0.74
       (ff_hot) to 0.84 (ss_cold) of its held value. The trim bench held the
       quad (0.72 to 0.85 at the crossings). In operation, the span at 1.62 V
       was 25.1 mV at ff_hot and 27.8
       mV at tt (nominal), under the 30 mV the specification asks; the
       step was 0.80 to 1.00 mV. Seen first in the logic bench's step around
       the model (0.935 mV at tt against 1.18 mV held).
     - The trim bench adds a run with the LO running at codes 0 and 63 and
       scales the held sweep's span and steps by that run's span (the DAC's
       currents do not depend on the LO; the load does), so trim_range and
       trim_lsb are judged in operation and the held figures are printed
       beside them. The DAC master has 72 units instead of 92 (0.155 uA a
       unit). With that alone the largest step with mismatch reached 1.60 mV
       (ss_cold, 1.98 V), so the DAC's and the master's units grew from
       0.6/11.4 um to 1.05/20 um, about 1.4% sigma in current. The replica's
       DAC share and level-shift units stay 0.6/11.4 um: at 1.05/20 um the
       extra gate load on VBP took start-up to 973 ns at ss_cold. In operation the span is 31.1 mV at least and the largest
       step 1.47 mV at most over 2 samples a corner (CI run of 3b228a3;
       doc/failures/trim_running_load.rst).
     - rows trim_range, trim_lsb (load_ratio printed); design review run
       record below
   * - R5-2
     - moderate
     - The model took its IF load from an .ac with the quad held: its gain was
       1.68 dB above the transistors' at tt.
     - The load is taken with the LO running from a 40 MHz test current
       (doc/failures/model_held_load.rst); the error is 0.11 to 0.13 dB at
       the four corners.
     - row model_gain
   * - R5-3
     - moderate
     - The quad's switching read from a DC difference current at the LO
       frequency came out 1.21, above an ideal switch, because the quad's
       LO-driven charge currents add to that fundamental.
     - The quad is fed an RF tone through the pair and read at the IF; the
       tanh edge comes from a DC steering sweep (doc/failures/model_quad_dc.rst).
     - row model_gain
   * - R5-4
     - minor
     - With the pair starved (the planted LVT reference), the cubic fit over
       +-0.1 V and ngspice's 1 uV voltage tolerance in the two-tone run gave
       IM3 slopes of 3.5 to 4.2 and no figure.
     - The pair is swept in 5 mV steps and fitted to seventh order over
       +-50 mV (tested on tanh curves of known Taylor terms); the two-tone run
       sets vntol 1e-12 and abstol 1e-15. The fault now reads -9.21 dBm at
       ff_cold.
     - fault bias_reference_lvt (spec:iip3); tests/test_model.py
   * - R5-5
     - minor
     - The logic bench's cases in mV can fall within the comparator's
       resolution of a decision threshold at another step size: at tt after
       the DAC change a case sat 2.7 uV from one, and the bench refused to
       judge it.
     - Cases given in mV, and the extracted offset, are moved to the nearest
       whole step from the comparator's offset, half a step from every
       threshold (tested on every case at another step).
     - row logic_bench; tests/test_logic_bench.py
   * - R5-6
     - moderate
     - The model's DAC took its unit current from the 31 to 32 step alone,
       where 32 units are traded for 31: under mismatch that step was 0.83 to
       1.19 times the mean, and the model's IF at codes 0 and 63 was up to
       9 mV off (trim bench, tt, sample 2).
     - The load run reads code 0 and each bit alone (held) and gives the
       model each bit's current (i_bit5 to i_bit0); offset_mc searches on
       those, so each sample's step errors reach its after-trim figure. The
       logic bench keeps an ideal DAC of the mean step.
     - row offset_trim_model; tests/test_model.py (load_figures)
   * - R5-7
     - moderate
     - The model's linear gain is a_in times the quad run's conversion times
       the running load: the DC gm1 cancels, so model_gain checks that the
       coupling, the pair-and-quad conversion and the load compose, not the
       pair's gm on its own.
     - None: in the extracted core the pair's drains are not reachable, so
       the quad cannot be fed apart from the pair. gm1 and gm3 from the DC
       sweep set the IIP3 alone; the README and datasheet say so.
     - row model_gain
   * - R5-8
     - moderate
     - The model dropped the transconductor's sign: its IF came out about 100
       degrees from the transistors' (a 180 degree inversion and about 80
       degrees of RF-path lag), which the magnitude comparison cannot see.
     - The sweep's sign is kept (parameter polarity). The RF path's phase is
       not modelled; the datasheet says so.
     - tests/test_model.py (polarity)
   * - R5-9
     - moderate
     - The parameter formulas had no known-answer test: five mutants (i_os
       sign, mid point, i_unit x2, k_rf, conversion x2) passed every test.
     - load_figures and transconductor_figures are tested on written records
       with hand-worked answers, swapped signs and missing lines.
     - tests/test_model.py
   * - R5-10
     - minor
     - offset_mc's comparator deck draws the comparator first, where the block
       draws it last, so sample k pairs one chip's pre-trim offset with
       another comparator; cal and offset_mc cannot be compared sample by
       sample after trim.
     - None: the pairing is statistically sound, and the pre-trim offsets do
       match cal's per sample (9.134 against 9.115 mV at tt, sample 1).
     - row offset_trim_model
   * - R5-11
     - minor
     - The model has no RF input admittance, LO gate load or supply current:
       from the bench's 50 ohm a side its pin amplitude is 1.8% above the
       transistors' (0.16 dB).
     - None: inside the 1 dB row; the datasheet says so.
     - row model_gain
   * - R5-12
     - moderate
     - The trim rows scale the held sweep by one span ratio taken with the LO
       running. A review run of the same sample (ss_cold, 1.98 V, sample 2) in
       a fresh deck gave a running 31 to 32 step of 1.306 mV, 0.735 of the
       held step, against the span ratio 0.831; the same run's offset was
       17.4 mV from the CI run's run 2, although a small deck kept its
       mismatch draws across alterparam and reset.
     - Not resolved: the running steps at the major carries are not measured
       yet, and the offset difference is not explained. Listed in
       signoff/pending (trim_running_steps). The running 31 to 32 step itself,
       1.306 mV, is under 1.5 mV; the other steps were not run.
     - signoff/pending
   * - R5-13
     - minor
     - Keeping the replica's units at 0.6/11.4 um against the DAC's 1.05/20 um
       widened replica_copy_error at the crossings from 0.49 to 1.17 mV to
       -1.43 to 2.49 mV, and the level shift grew with the unit current from
       about 51 to 65 mV, so the IF common mode rose 12 to 19 mV; the
       replica's comments still give the old 50 mV and 2 uA.
     - None for the rows (within +-10 mV and 0.95 to 1.15 V); the comments
       are to be brought up to date with the next change of the cell.
     - rows replica_copy_error, if_common_mode
   * - R5-14
     - minor
     - The larger VBP gate load (about 17 pF against 7.5 pF) slowed start-up
       to 793 ns at the corners and 850 ns at ss_hot_low_supply, against
       1000 ns; the DAC unit's V_SD - V_dsat at 1.62 V is no longer recorded
       (estimated 40 mV at the top of the range).
     - None yet: the rows hold; the saturation margin is to be recorded.
     - row startup_settle; make crossings
   * - R6-1
     - serious
     - The replica's own mismatch set the IF common mode open loop. Over the
       12 fixed-seed samples of the startup bench the sigma was 32, 41, 25 and
       29 mV at tt, ss_cold, ff_hot and ff_cold, and the mean + 3 sigma
       reached 1.203 V at ss_cold against 1.15 V. The replica was a quarter
       branch with one 5/1 um load unit and seven 3/1 um tail fingers, and the
       loop copies each relative current error into the IF through about
       1.55 V.
     - The contributions were taken by sensitivity (make mismatch, table
       below): the replica's load unit and tails dominated, then the core's
       loads and tails, the level-shift mirror and the amplifier. The replica
       is now one whole branch, the tail fingers and the reference diode's
       are 9/3 um and the load units 15/3 um (same W/L, nine and three times
       the area), the amplifier's inputs 17 um^2, its mirror 8 um^2 and the
       level-shift mirror 32 um^2. The loop was re-compensated for the larger
       gates (R6-6 below), the gate-bias string runs at about 17 uA, twice its old current, for start-up,
       and the DAC master has 69 units to hold the trim span. The common
       mode's sigma is now 9.6, 11.7, 8.3 and 9.2 mV and the copy error's
       8.4, 10.5, 7.1 and 8.0 mV (the clean-clone CI run of commit c0c857a,
       extracted core); the mean + 3 sigma reaches 1.111 V at ss_cold.
     - rows if_common_mode (12 samples, mean +- 3 sigma, four corners) and
       replica_copy_error_sigma (12 samples, sigma <= 15 mV); make mismatch
       (doc/cm_mismatch.txt)
   * - R6-2
     - serious (specification)
     - A triode PMOS load cannot hold the IF common mode near 1.05 V over
       1.62 to 1.98 V at a fixed branch current: the least current it
       carries in triode at 1.98 V exceeds the most it carries at 1.62 V
       with VLG at 0.15 V.
     - None possible; the loads stay saturated LVT PMOS units in parallel
       with res_high_po. Three attempts, by make triode
       (benches/triode_ratio.sp, doc/triode_ratio.txt), at ss_cold: the
       triode PMOS alone, 1.42 to 1.46 for W/L 5 at L 1 to 4 (1.70 to 1.75
       with V_SD 0.1 V inside the edge); in parallel with the core's
       res_high_po at the pair's current (167.7 uA), 1.95; with the IF node
       as far toward the row's edges as the 3-sigma spread of the CI run of
       34e5f2d allows (0.972 V at 1.62 V, 1.128 V at 1.98 V; sigma 7.3 mV),
       1.16 to 1.19 at L 1 to 4 and 0.98 at 1.75/0.35 um by V_SG - |V_th|,
       while by BSIM4's V_dsat no size is in triode at 1.62 V (23 to 35 mV
       short) and the ratio is 1.16 to 1.57 at tt and ff_cold. The triode
       wording is listed as out of reach with its best figure, 0.98 by the
       threshold criterion, for a device that V_dsat puts out of triode
       (R8-2: the earlier "at best 1.10" was not the best figure, and the
       bench ran at 162 uA rather than the pair's current).
     - signoff/pending (load_triode); make triode
   * - R6-3
     - moderate
     - The trim rows scaled the held sweep by one running ratio; measured
       directly, the 31 to 32 step at ss_cold, 1.98 V, sample 2 was
       1.4895 mV against a reported 1.472.
     - Both rows are now judged on levels read with the LO running
       (benches/trim.sp): a .dc over the 64 codes on arclo_analog with the
       quad held picks the three largest held steps, and one transient with
       the LO running steps through codes 0, 31, 32, 63 and both codes of each
       of those steps, each level the mean of 12 LO periods after 35 ns (one
       code) or 55 ns (a longer jump); at 1.8 and 1.98 V, where the span is
       not judged, codes 31, 32 and 63 are left out unless they belong to a
       step (the largest step at ss_cold, 1.98 V, sample 2 read 1.40347 mV
       either way). Waits of 60 and 80 ns moved the steps
       by 2.6 uV at most (doc/failures/trim_running_settling.rst). The DAC
       master went from 69 to 67 units for 5% margin on both rows: span
       32.35 mV at worst (ff_hot, 1.62 V), largest step 1.404 mV at worst
       (ss_cold, 1.98 V, code 7 to 8), from ``signoff sim signoff/arclo.toml
       trim`` at the four corners, three supplies and CI's two samples on
       commit 94bd93c (doc/failures/trim_span_margin.rst).
     - rows trim_range and trim_lsb
   * - R6-4, R8-6
     - moderate, minor
     - No two-tone run on transistors backed the model's IIP3.
     - ``make twotone`` (benches/twotone.sp on arclo_analog, extracted core,
       nominal devices, design/arclo_twotone.toml; tools/twotone.py with its
       tests) runs -27 and -21 dBm a tone at 2.410 and 2.411 GHz, IM3 at 9 and
       12 MHz over 0.5 to 1.5 us, at the four corners, beside the model
       bench. Transistors -4.24, -6.11, -3.57 and -5.35 dBm at tt, ss_cold,
       ff_hot and ff_cold, IM3 slopes 2.87 to 2.98; the model -5.00, -6.03,
       -3.70 and -6.17 dBm, so the model is 0.76 and 0.82 dB pessimistic at
       tt and ff_cold and within 0.13 dB at ss_cold and ff_hot, inside 1 dB
       everywhere (doc/twotone.txt, run on the cells before the DAC master
       change; the change moved ff_hot at -27 dBm by 0.02 dB). Which part the
       pair-sweep intercept leaves out at tt and ff_cold is not yet found.
     - make twotone (doc/twotone.txt), outside CI
   * - R6-5, R7-1, R8-3
     - moderate, serious, moderate
     - CI took 31 to 36 minutes because the model fault reran the model bench
       at four corners; once the reference moved to 9/3 um the fault was
       missed, and then its patch no longer applied, since its context lines
       were comments. Running trim levels in every trim run would add about
       36 CPU-minutes.
     - The model fault now fails iip3_model_fit, the model's intercept in
       closed form from the short bench model_pair (the pair's DC sweep and
       the coupling's .ac, about 1 CPU-minute a corner): on a patched copy
       -9.13 dBm at ss_cold and -9.33 dBm at ff_cold against -8
       (doc/failures/fault_model_reference.rst). The patch has no context
       lines; it applied after a comment line was added above its device
       lines. The held trim sweep is a .dc rather than a 3200 ns transient,
       so the trim bench costs about what it did. offset_mc takes the DAC
       bits from held operating points, since running levels of each bit
       would add about 50 CPU-seconds to each of its 48 runs; the model bench
       takes them with the LO running. The CI time is in the README.
     - .ci/run's wall and user time; faults in signoff run
   * - R6-7, R8-7
     - minor, moderate
     - A systematic pre-trim offset on the extracted core (1.82 mV at tt,
       nominal devices, against 0.03 mV on the schematic); one drawn
       capacitor, LON to RFGP 0.52 fF, had no mirror, and the LOP comb bar
       ended one finger short of LON's, so LOP reached dp more than dn.
     - VSS guard lines 0.3 um from each comb of the pair, and each shorter
       comb bar (LOP, RFGN) widened to its partner's span; the dp/dn and
       IF trunks span the same rows (doc/failures/core_lo_coupling.rst).
       LO to either gate is now 0 fF in the extraction; the pre-trim offset
       is -0.06 mV extracted against 0.03 mV on the schematic (signoff sim
       signoff/arclo.toml cal --corner tt --samples 0, with and without
       --schematic). The two-tone IIP2 was not rerun.
     - cal bench, nominal, schematic beside extracted; the coupling list
       from signoff run signoff/arclo_core.toml's netlist
   * - R6-6 (replica)
     - minor
     - The replica loop's phase margin was taken only with the quad held,
       and at ss_cold it fell to 52 deg at IREF 55 uA.
     - A row at the LO crossing (LOP and LON at the LO common mode). With
       the whole-branch replica's larger gates the loop was re-compensated:
       1 pF across the level-shift resistor, the second stage at 50 uA, a
       2.8 k nulling resistor and the first stage at 6.25 uA
       (doc/failures/replica_gate_load.rst). Phase margin 64.2 deg or more
       at the four corners, held and at the crossing, for IREF 45 to 55 uA
       (signoff sim of the replica bench, schematic, --at iref=45u,50u,55u
       and --at lo_amp=0.4,0); recorded again by make ranges.
     - rows replica_phase_margin and replica_phase_margin_crossing; make
       ranges (doc/ranges.txt)
   * - R6-6 (trim, model)
     - minor
     - The trim post read fixed windows that the deck's timing set, and the
       model's DAC bit currents came from held operating points.
     - The trim deck echoes each running code and window, and the post checks
       that each window holds whole LO periods and that the deck's three
       steps are the held sweep's largest (tools/measure.py, tests in
       tests/test_measure.py). The model bench's load run steps through codes
       16, 8, 4, 2, 1 and 0 with the LO running after the 40 MHz load
       injection, and the bits are those levels over r_out with the bench
       load (benches/model_load.sp, tests in tests/test_model.py); model_gain
       0.129 dB at tt and 0.097 dB at ss_cold (signoff sim of the model
       bench).
     - trim bench; model bench (row model_gain)
   * - R7-5
     - serious
     - A sampled copy-error row asking every sample for +-10 mV passes a
       sigma of 10 mV only about 1% of the time over 12 samples.
     - The sampled row replica_copy_error_sigma takes the statistic sigma;
       the nominal +-10 mV row stays. Its limit is 15 mV, the sigma the
       common mode is designed for, not the 10 mV the reading proposed: the
       design reaches 10.5 mV at ss_cold in CI's draw.
     - row replica_copy_error_sigma
   * - R8-1
     - moderate
     - The replica's DAC share was 30 units of 0.6/11.4 um, said to carry
       about 5% more than the DAC's 1.05/20 um unit; at the same VBP they
       carried 0.946 of it at ss_cold and 1.026 to 1.047 at the fast
       corners, so the replica node was 0.45 uA short at ss_cold: nearly
       all of the nominal copy error (5.1 mV at ss_cold, 2.8 mV at tt).
     - The share is built from the DAC's own unit: 31 units and half a unit
       of two units in series (cells/arclo_replica.spice). Nominal copy error
       with the core and the replica extracted -0.07 to +0.03 mV at the four
       corners with the rail include (clean-clone CI run of 16b328e), +0.20
       to +0.21 mV without it (signoff sim signoff/arclo.toml replica_op
       --samples 0 --at rails=0); the crossings are in doc/crossings.csv
       (make crossings on dc27e7b). VBP carries about 490 um^2 more gate:
       start-up settles in 806 ns at ss_cold in CI (628 ns before), against
       1000 ns. The ss_cold mean of the common mode fell from 1.077 V to
       1.067 V.
     - row replica_copy_error; replica_op and startup at the four corners;
       crossings replica and startup
   * - R7-4, R9-2
     - serious
     - The replica copies the core open loop, so a rail offset between them
       moves the IF common mode (1 mV between the tail sources is about
       19 mV), and ideal nets between blocks hid it; only the hard block's
       top file would have had rail resistances, while every replica row
       comes from benches/replica.sp.
     - One include, top/arclo_rails.spice, puts each block's VDD and VSS on
       a strap of its own from one star point at the core's supply points,
       with the resistance planned for the top level (met4; 0.094 ohm for
       the replica, 0.19 ohm for the bias and the DAC, 0.47 ohm for the
       comparator). top/arclo.spice, top/arclo_analog.spice,
       top/arclo_cshort.spice and benches/replica.sp all use it; rails=0
       takes the straps out. The replica's strap moves the nominal copy
       error by about -0.4 mV (figures in R8-1).
     - rows replica_copy_error, replica_copy_error_sigma, vlg margins and
       both phase margins, all through benches/replica.sp with the include
   * - R8-4
     - minor
     - The datasheet's LO common-mode range at 3 sigma (0.91 to 1.04 V) used
       the schematic's sigma.
     - Quoted from 0.92 V: with the extracted core's 11.7 mV (CI run of
       c0c857a) the mean - 3 sigma at 0.91 V is about 0.949 V.
     - doc/datasheet.md, operating ranges
   * - R8-5
     - minor
     - DR-4's evidence was the held pair V_DS; its case is the LO crossing.
       The core's quad comment said the replica takes two fingers of each.
     - DR-4 quotes pair_vds_min_v of the transient gain bench (0.164 V at
       ss_cold); the comment says the replica copies all eight fingers of
       XQ1 and of XQ2.
     - gain bench (pair_vds_min_v)
   * - R9-1
     - serious
     - Under a layout fault only nets labelled in the drawn replica's top
       cell can be probed, and replica_op probes rnode, an inner net.
     - Every port and rnode, the one inner net a bench probes
       (xreplica.rnode in benches/replica.sp), are labelled on metal in the
       top cell of layout/arclo_replica.py. On a copy with the inputs swapped
       the probe worked and vlg_high_margin_v fell to -0.13 V at the four
       corners.
     - faults of signoff/arclo.toml (replica_inputs_swapped) and
       signoff/arclo_replica.toml
   * - R7-2
     - serious
     - Once the replica is drawn, the whole mixer simulates the netlist
       extracted from the unpatched layout, so a schematic patch alone
       changes nothing.
     - tests/faults/replica_inputs_swapped.patch swaps the amplifier's inputs
       in the schematic and in layout/arclo_replica.py alike, and
       signoff/arclo.toml rebuilds the layout as the fault's build (caught by
       vlg_high_margin). signoff/arclo_replica.toml plants the layout half
       alone (tests/faults/replica_inputs_swapped_layout.patch), which LVS
       catches. Both patches take code or device lines as context.
     - faults of both configurations
   * - R9-3
     - serious
     - Capacitance-only extraction makes the rails inside a drawn block
       ideal, while the core returned its tails through a 0.29 um met1 ring:
       by hand 2.6 to 3.9 mV above its VSS label.
     - The core's tail and load sources reach one met4 sheet a rail through
       wide met2 bands and stacked cuts, one pin each; the tap rings tie at
       one point (doc/failures/core_supply_ring.rst). By hand from the drawn
       widths: core tail sources 0.01 to 0.03 mV above VSS at 340 uA, load
       sources 0.03 to 0.05 mV below VDD; replica tail sources 8.8 uV at
       167 uA, load sources 12.6 uV at 97 uA (the working in each script).
       The two differ by 0.03 mV at most; both are added to the rail
       include as resistances in series with each block's straps. No rc
       extraction was run.
     - top/arclo_rails.spice; layout/arclo_core.py, layout/arclo_replica.py
   * - R9-4
     - serious
     - Nothing checked the placement asked for: LVS passes any placement,
       and capacitance-only DC figures equal the schematic's.
     - tests/test_placement.py reads both written GDS files and finds the
       devices from diffusion crossed by poly: the replica's tail, pair,
       quad and load fingers have the core's W, L and orientation, and the
       amplifier's input pair is AABBBBAA with a dummy at each end
       (centroids within 10 nm). It has a synthetic known-answer case, and
       fails on AABB, a missing dummy, a wrong width, a rotated copy and a
       missing file or cell. The DAC and the comparator join it when drawn.
     - pytest (tests/test_placement.py)
   * - R9-5
     - serious
     - CPU: the drawn blocks slow every whole-chain run; CI must stay under
       30 minutes on 8 cores and near its CPU aim.
     - Levers taken before the replica was drawn, each measured: the noise
       bench's gain transient at the default tolerance with KLU (70% of the
       CPU time, the same figures at tt), the trim bench's running levels at
       the default tolerance (89%), the model pair's operating points
       straight to gmin stepping (80%); clean-clone CI fell from 218 to 203
       CPU-minutes and 30.3 to 28.5 minutes (34e5f2d). The extracted replica
       first held 94 end dummies; drawn in longer rows it holds 34
       (doc/failures/layout_replica_rows.rst). With the core and the
       replica drawn, clean-clone CI took 210 CPU-minutes and 29.4 minutes
       (16b328e), about 108 minutes on 2 cores. The start-up run cut to
       1200 ns was measured and left out: the common mode it reads still
       drifts, 1.66 mV between 1200 and 1600 ns at ss_cold, sample 7.
     - .ci/run's wall and user time (README, CI time)
   * - R10-1
     - minor
     - The start-up bench reads the common mode at 1600 ns, where at ss_cold
       it still drifts: sample 7 moved from 1.0778 V at 1200 ns to 1.0762 V
       at 1600 ns, still falling about 0.3 mV each 100 ns (found while
       measuring a shorter run for CPU).
     - Open: the slow node is not yet identified; the row's margin (1.046 to
       1.088 V against 0.95 to 1.15 V) is far larger than the drift.
     - startup bench, ss_cold samples
   * - R11-1
     - minor
     - IREF rising with VDD: VBP starts near VDD and the IF common mode fails
       to settle within the 1 us reset hold.
     - Documented: IREF flows before VDD rises (datasheet, README).
     - startup bench, in the documented order only

Common mode with mismatch
-------------------------

Each group's part of the IF common mode's sigma, from the shift of the common
mode when the group's thresholds (or sheet resistance) move together, scaled
by the kit's matching constant over the device area and by the square root of
the group's count (tools/cm_mismatch_deck.py writes benches/cm_mismatch.sp;
``make mismatch`` runs it at the four corners, schematic, nominal devices).
The landed column is the same deck's groups on the cells of commit 56b35f8
(``signoff sim design/arclo_operating.toml cm_mismatch --corner
tt,ss_cold,ff_hot,ff_cold --schematic`` in a worktree of that commit); the
new column is doc/cm_mismatch.txt. Figures in mV, tt / ss_cold / ff_hot /
ff_cold.

.. list-table::
   :header-rows: 1

   * - group
     - landed (quarter replica, 3/1 and 5/1 um)
     - whole-branch replica, 9/3 and 15/3 um
   * - replica load PMOS
     - 16.2 / 22.4 / 10.6 / 12.2
     - 3.0 / 4.4 / 1.9 / 2.2
   * - replica tails
     - 15.3 / 17.6 / 12.7 / 15.9
     - 3.1 / 3.8 / 2.4 / 3.1
   * - core load PMOS
     - 5.7 / 7.9 / 3.7 / 4.3
     - 2.1 / 3.1 / 1.3 / 1.5
   * - core tails
     - 5.4 / 6.1 / 4.5 / 5.6
     - 2.2 / 2.6 / 1.7 / 2.2
   * - level-shift mirror (both devices)
     - 5.3 / 5.8 / 4.8 / 5.7
     - 0.8 / 0.9 / 0.6 / 0.8
   * - amplifier mirror (both devices)
     - 3.3 / 3.6 / 3.1 / 3.2
     - 1.7 / 1.8 / 1.6 / 1.5
   * - amplifier inputs (both devices)
     - 2.3 / 2.3 / 2.3 / 2.3
     - 1.1 / 1.1 / 1.1 / 1.1
   * - load resistors, replica and core
     - 1.4 / 0.9 / 1.8 / 1.9
     - 2.1 / 1.5 / 2.7 / 2.7
   * - pairs, quads, DAC share, shift units, bias
     - 1.8 / 1.9 / 1.7 / 1.6
     - 0.8 / 0.9 / 0.8 / 0.7
   * - all groups (root sum of squares)
     - 24.7 / 31.1 / 18.7 / 22.5
     - 6.1 / 7.6 / 5.1 / 5.8
   * - sampled sigma, 12 samples (CI's draw)
     - 32 / 41 / 25 / 29
     - 9.6 / 11.7 / 8.3 / 9.2 (extracted core, CI run of c0c857a);
       8.3 / 10.4 / 6.7 / 7.5 (schematic core)

A second draw of the landed cells (--seed 1) gave 25, 31, 19 and 23 mV, near
the sensitivities; twelve samples fix a sigma only to about 20%. The load
resistors now weigh more because the replica's single resistor matches the
core's two, where the quarter replica had four in series.

Load, unit current and step at every corner and crossing
--------------------------------------------------------

The table gives, for each locked corner and crossing, the PMOS's share of the
load current, R_eff a side (half the differential impedance at 100 kHz), the
DAC unit current, the step 2 I_u R_eff without mismatch, the IF time constant
and the tails' V_DS - V_dsat. It was printed by ``make operating``
(design/arclo_operating.toml, benches/operating.sp, with ``--schematic`` since
it reads device currents) on commit 58e6fad, at each corner's own supply, and
is recorded in doc/operating.txt (rerun at 048aa08, where the kick and noise-part benches lost their controlled sources; the table figures did not move).

.. list-table::
   :header-rows: 1

   * - corner
     - PMOS share (%)
     - R_eff (kohm)
     - I_u (nA)
     - step (mV)
     - IF tau (ns)
     - tail margin (mV)
   * - tt
     - 57
     - 4.83
     - 122.5
     - 1.183
     - 5.70
     - 112
   * - ss_cold
     - 71
     - 4.82
     - 116.4
     - 1.123
     - 5.69
     - 126
   * - ff_hot
     - 40
     - 4.64
     - 129.2
     - 1.199
     - 5.50
     - 98
   * - ff_cold
     - 36
     - 4.44
     - 130.8
     - 1.160
     - 5.25
     - 136
   * - ss_hot_low_supply
     - 72
     - 4.67
     - 116.6
     - 1.090
     - 5.54
     - 88
   * - ff_hot_low_supply
     - 63
     - 4.20
     - 126.5
     - 1.062
     - 4.99
     - 92
   * - ss_cold_res_low
     - 60
     - 4.33
     - 127.3
     - 1.102
     - 5.11
     - 115
   * - ff_hot_res_high
     - 55
     - 5.21
     - 119.4
     - 1.245
     - 6.17
     - 114
   * - sf_typical
     - 57
     - 4.83
     - 121.2
     - 1.170
     - 5.69
     - 109
   * - fs_typical
     - 57
     - 4.82
     - 123.8
     - 1.194
     - 5.69
     - 115

The PMOS share is 36% at ff_cold and above 30% with a 20% margin everywhere.
The step without mismatch runs from 1.06 to 1.24 mV. With the DAC units'
mismatch, the two fixed-seed samples of the locked rows raise the largest step
by up to 11% (1.378 mV at ss_cold, 1.98 V) and lower the span by up to 1%
(32.5 mV at ff_hot, 1.62 V). Applied to the crossing with the largest step
(ff_hot_res_high, 1.245 mV), the same factor gives 1.38 mV, 8% under 1.5 mV. The
smallest span at a crossing is 33.4 mV at ff_hot_low_supply (trim bench,
nominal devices), 11% over 30 mV. The IF time constant is at most 6.2 ns: the
DAC's step settles over 30 ns (1.5 clock periods) to its decision, 4.9 time
constants, and over the 10 ns half period 1.6 time constants. The kick of the
comparator's own evaluation leaves 0.10 to 0.24 mV at the next decision
(benches/kick.sp, D-2).

After the whole-branch replica (R6-1) ``make operating`` ran again, on the
cells of commit f72c42e, and doc/operating.txt
holds that run; the table above is the earlier circuit's. The PMOS carries
39.2% of the load current at ff_cold and 42.5 to 73.5% elsewhere, the tails'
V_DS - V_dsat is 0.086 V (ss_hot_low_supply) to 0.149 V, R_eff is 4.34 to
5.35 kohm a side and the step without mismatch 1.34 to 1.57 mV held (the
trim rows take it with the LO running). The pair carries 167 to 170 uA a side.

Crossings
---------

Each block's shortest bench ran once at the six crossings of
crossings/arclo_crossings.toml with ``make crossings`` (tools/crossings.py, one
``signoff sim crossings/arclo_crossings.toml BENCH --corner CROSSING`` a run,
the command of each run in doc/crossings.csv) on commit eeb6822. The core is
the extracted one; trim ran at the crossing's own supply without mismatch, comp
with 4 mismatch samples. All 42 runs gave their figures, and every figure below
meets the limit of its row at the locked corners (labelled by reading each
record of doc/crossings.csv). The supply current's limit holds at tt alone and
is shown for reference; the span's limit holds at 1.62 V, so the span at
ff_hot_res_high (1.98 V) is only indicative.

After the trim DAC change (R5-1) ``make crossings`` ran again on the cells of
commit 12b6463 (unchanged since), and doc/crossings.csv now holds that run: all
42 runs gave their figures and every figure meets its row's limit (labelled by
reading each record). The worst are a phase margin of 68.0 deg and a span in
operation of 31.8 mV at 1.62 V (ff_hot_low_supply), a start-up settle of 849.8
ns (ss_hot_low_supply), an IF bandwidth of 25.0 MHz and a noise estimate of
14.1 nV/rtHz (ff_hot_res_high), and an IF common mode of 1.061 to 1.091 V. The
table below is the earlier run on commit eeb6822, before the DAC change; its
trim, start-up and common-mode figures are superseded.

After the whole-branch replica (R6-1, R6-6) ``make crossings`` ran again, on
the cells of commit f72c42e (only comments changed since), and
doc/crossings.csv now holds that run: all 42 runs gave their figures and every
figure meets its row's limit (labelled by reading each record). The worst are
a phase margin of 63.5 deg (ff_hot_low_supply), a start-up settle of 642.6 ns
(ss_cold_res_low), a span in operation of 31.5 mV at 1.62 V
(ff_hot_low_supply), a largest step of 1.19 mV (sf_typical), an IF bandwidth
of 24.0 MHz and a noise estimate of 14.2 nV/rtHz (ff_hot_res_high), an IF
common mode of 1.060 to 1.091 V and a copy error of 0.39 to 4.22 mV.

The trim bench then changed (R6-3): its rows are now read on running levels,
and the DAC master has 67 units. The table below still holds the run before
that change (the held sweep scaled by one running ratio, 69 master units).

``make crossings`` ran again on commit dc27e7b, with the core and the replica
drawn and extracted, the replica's DAC share of the DAC's own unit, the rail
include and the trim rows read with the LO running; doc/crossings.csv holds
that run. All 42 runs gave their figures and every figure meets its row's
limit (labelled by reading each record). The worst are a phase margin of
61.97 deg (ff_hot_low_supply; 61.99 at ss_cold_res_low), a start-up settle of
848.8 ns (sf_typical), a span in operation of 32.45 mV at 1.62 V
(ff_hot_low_supply), a largest step of 1.225 mV (sf_typical), an IF bandwidth
of 23.8 MHz and a noise estimate of 14.25 nV/rtHz (ff_hot_res_high), and a
nominal copy error of -0.049 to +0.081 mV. Its first attempt failed on the
trim bench at every crossing, since signoff sim cut the bench's printed line
(doc/failures/crossings_cut_line.rst).

.. list-table::
   :header-rows: 1

   * - bench: figure
     - limit
     - ss 1.62 V 105 C res high
     - ff 1.62 V 105 C res low
     - ss 1.62 V -40 C res low
     - ff 1.98 V 105 C res high
     - sf 1.8 V 27 C
     - fs 1.8 V 27 C
   * - replica: pm_deg (deg)
     - >= 60
     - 99.86 met
     - 67.18 met
     - 85.86 met
     - 103.5 met
     - 98.23 met
     - 87.47 met
   * - replica: cm_error_mv (mV)
     - within +-10
     - 0.7346 met
     - 0.8976 met
     - 0.4896 met
     - 1.174 met
     - 0.9703 met
     - 0.5729 met
   * - replica: vlg_low_margin_v (V)
     - >= 0.1
     - 0.5545 met
     - 0.7329 met
     - 0.4561 met
     - 1.13 met
     - 0.668 met
     - 0.9052 met
   * - replica: vlg_high_margin_v (V)
     - >= 0.1
     - 0.7655 met
     - 0.5871 met
     - 0.8639 met
     - 0.5497 met
     - 0.832 met
     - 0.5948 met
   * - startup: settle_ns (ns)
     - <= 1000
     - 607.3 met
     - 303.8 met
     - 357.2 met
     - 609.6 met
     - 447.6 met
     - 417.1 met
   * - startup: cm_v (V)
     - 0.95 to 1.15
     - 1.065 met
     - 1.057 met
     - 1.049 met
     - 1.072 met
     - 1.059 met
     - 1.06 met
   * - trim: range_mv (mV)
     - >= 30
     - 34.31 met
     - 33.43 met
     - 34.71 met
     - 39.19 met
     - 36.85 met
     - 37.6 met
   * - trim: lsb_mv (mV)
     - <= 1.5
     - 1.09 met
     - 1.063 met
     - 1.102 met
     - 1.247 met
     - 1.171 met
     - 1.196 met
   * - ifbw: bw_mhz (MHz)
     - >= 20
     - 27.82 met
     - 31.12 met
     - 30.24 met
     - 25.17 met
     - 27.3 met
     - 27.11 met
   * - idd: idd_ma (mA)
     - <= 1.0
     - 0.4826 met
     - 0.4879 met
     - 0.4824 met
     - 0.4888 met
     - 0.4835 met
     - 0.4858 met
   * - comp: offset_mv sigma (mV)
     - <= 2
     - 0.594 met
     - 0.411 met
     - 0.53 met
     - 0.391 met
     - 0.545 met
     - 0.416 met
   * - comp: overshoot_mv greatest (mV)
     - reported
     - 161.2
     - 212.3
     - 172.7
     - 187.8
     - 192.1
     - 171.6
   * - noise: vn_nv (nV/rtHz)
     - <= 15
     - 13.07 met
     - 13.66 met
     - 7.931 met
     - 14.16 met
     - 10.25 met
     - 10.68 met

Runs outside CI
---------------

``make ranges`` swept the LO common mode, the LO amplitude, IREF and the clock
on the benches each moves, at the four corners, on the cells of commit f72c42e
(doc/ranges.txt, failures included; the earlier run was on commit 12b6463);
doc/datasheet.md gives the ranges that hold. ``make operating`` and ``make
mismatch`` were run on the same cells (doc/operating.txt,
doc/cm_mismatch.txt); ``make triode`` ran again on commit 864633e with the
pair's current and the 3-sigma margin (doc/triode_ratio.txt; its bench uses
kit devices alone, so the record does not depend on the project's cells).

The planted model fault was chosen by ``signoff sim`` of the model bench on a
scratch configuration whose schematic folder held one slipped cell: the pair's
gate feeds taken from the string's lower tap (the pair turned off, no figure),
the reference diode with 16 fingers (tails at half current: IIP3 -6.04 dBm at
tt and -7.11 at ff_cold, gain 11.0 dB at tt, both still within limits) and the
reference diode drawn as LVT (IIP3 -7.38 dBm at tt and -9.21 at ff_cold: kept,
tests/faults/bias_reference_lvt.patch). The DAC change was sized by
``signoff sim signoff/arclo.toml trim --corner tt,ss_cold,ff_hot,ff_cold
--at vdd=1.62,1.98 --samples 2`` on each try of
doc/failures/trim_running_load.rst, and the running step at 1.62 V by
``signoff sim signoff/arclo.toml logic --corner tt,ss_cold,ff_hot,ff_cold
--at vdd=1.62,1.98`` (lsb_mv 0.80 to 0.94 mV at 92 units).

Besides the crossings and the operating points above, these runs chose sizes or
settings and were made once, outside CI:

.. list-table::
   :header-rows: 1

   * - what
     - command (from the project root, or on signoff's generated deck)
     - figures
   * - pair 16 against 12 fingers (schematic, 25 fF estimated on dp and dn)
     - ``signoff sim signoff/arclo.toml noise --corner ff_hot`` on a copy of
       cells/ with each pair size
     - 13.97 (12 fingers) against 12.72 nV/rtHz (16 fingers); gain 13.39
       against 14.19 dB
   * - load unit width 2.5 against 5 um (before the unit current's blend)
     - ``signoff sim signoff/arclo.toml trim --corner C --samples 0 --at
       vdd=1.62,1.98`` at the four corners on each copy
     - 2 I_u R_eff spread over corners and supplies 1.28 (2.5 um) against
       1.13 (5 um)
   * - Miller capacitor and nulling resistor
     - ``signoff sim signoff/arclo.toml replica --corner C`` on copies with
       MIM 31 to 54 um and res_high_po 5 to 15 um
     - 5.8 pF with 6.5 kohm chosen (R4-1); 5 um gave 31 deg at ff_hot
   * - whole-branch replica: second stage, nulling resistor, first-stage
       current, level-shift bypass, a 20 k feed to the core's load gates
     - ``signoff sim signoff/arclo.toml replica --corner
       tt,ss_cold,ff_hot,ff_cold --schematic`` (with ``--at iref=45u,55u``)
       on copies of the project with each change
       (doc/failures/replica_gate_load.rst)
     - second stage 25 uA: 59 to 89 deg over corners with 4.7 k; 50 uA with
       6.5 k: -27 deg at ss_cold; 50 uA with 2.8 k: 73 to 96 deg at IREF 45
       and 55 uA; the 20 k feed dropped (2 deg at 50 uA)
   * - gate-bias string at 10 against 20 uA (17 uA once the reference
       moved to 9/3 um)
     - ``signoff sim signoff/arclo.toml startup --corner
       tt,ss_cold,ff_hot,ff_cold --schematic --samples 0`` on each copy
     - start-up 1010 against 632 ns at ss_cold
   * - DAC master 72 against 69 units (tails at 9/3 um)
     - ``signoff sim signoff/arclo.toml trim --corner ss_cold,ff_hot`` (two
       samples)
     - span 30.11 against 31.37 mV at ff_hot, largest step 1.364 against
       1.333 mV at ss_cold, 1.98 V (another draw of the samples, since the
       instance count moved)
   * - cal step limit 30 against 20 ps
     - ``signoff sim`` of the cal bench at tt, nominal devices, with each step
       limit
     - offset 0.50225 against 0.50219 mV, cal_ns 265.31 both
   * - cal and gain at reltol 1e-3 against 1e-4
     - ``ngspice -b run.sp`` on copies of the CI decks of commit d01b7e0 (cal at tt
       sample 1, gain at ff_hot) with each reltol
     - cal offset 0.2527 against 0.2549 mV, cal_ns 265.315 against 265.312,
       939 against 381 CPU-s; gain 13.5065 against 13.5063 dB, 465 against
       277 CPU-s

Figures of the first circuit
----------------------------

These figures of the first circuit stand behind DR-n and R2-n. Each was printed
by ``signoff sim signoff/arclo.toml BENCH --corner tt,ss_cold,ff_hot --samples 0``
on the schematic of commit 4ff8005, nominal devices, in the order
tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1

   * - finding
     - bench: figure
     - tt / ss_cold / ff_hot
   * - DR-1
     - replica: vlg_v, vlg_margin_v (V)
     - 0.990, 0.660 / 0.528, 0.378 / 1.691, 0.139
   * - DR-2
     - startup: cm_v (V); replica: tail_margin_v (V_DS - V_dsat of a tail)
     - 1.022, 0.123 / 1.020, 0.138 / 1.047, 0.108
   * - DR-4
     - gain: pair_vds_min_v (V)
     - 0.219 / 0.152 / 0.295
   * - DR-6, DR-7
     - trim: range_mv at 1.62 V, largest lsb_mv over 1.62 to 1.98 V
     - 38.7, 1.36 / 38.5, 1.32 / 39.1, 1.40
   * - DR-8
     - replica: pm_deg (voltage injection alone, which reads too high: R4-1)
     - 76.9 / 83.8 / 84.3
   * - DR-9, DR-3
     - noise: vn_nv, with vn_pair_nv, vn_load_pmos_nv, vn_load_poly_nv, vn_if_load_nv, vn_tail_nv at tt
     - 11.6 (pair 10.7, load PMOS 2.5, load poly 2.0, IF load 1.8, tail 0.003) / 9.2 / 14.6
   * - R2-1
     - cal: cal_ns, offset_mv
     - 265.3, 0.58 / 265.3, 0.55 / 265.3, 0.60

One noise contribution was checked against its hand value at tt: the 20 kohm
across the IF pair gives 0.91 pA/rtHz into 2 x 8 kohm in parallel with
20 kohm, 8.1 nV/rtHz at the output by hand, against 7.6 nV/rtHz from .noise.
The pair dominates the input-referred noise, so ff_hot, where the gain is
lowest (11.0 dB), is the worst corner at 14.6 nV/rtHz against 15.

The same check on the repaired circuit: the 20 kohm gives 0.91 pA/rtHz into
twice R_eff (9.66 kohm at tt, operating bench), 8.8 nV/rtHz at the output by
hand, against 8.66 nV/rtHz from .noise (noise_parts at tt, doc/operating.txt).
