ARCLO design review
===================

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases through it by hand. A second reading of the plan
added cases R2-1 to R2-3. Each finding below names its fix, or the reason for
none, and the row, bench or run that covers it. Figures quoted here come from
the runs named beside them.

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
     - No degeneration; the load PMOS carries under half of the branch current.
     - row input_noise
   * - DR-4
     - moderate
     - At ss, -40 C a narrow quad device needs V_GS 0.72 V at 75 uA, which
       pushes the pair into triode at each LO crossing.
     - Quad devices 24 um at L 0.15 um: V_GS 0.61 V tt, 0.69 V ss cold (no body
       effect) at 75 uA, fT 16 GHz. The ss_cold margin is still thin.
     - row conversion_gain at ss_cold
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
     - R_L 8 kohm a side.
     - rows trim_range, trim_lsb at every corner
   * - DR-7
     - serious
     - With I_u fixed by IREF, range and LSB leave a +-3% window for I_u over
       corners.
     - I_u is the threshold difference of nfet_01v8 and nfet_01v8_lvt at equal
       density (129 to 130 mV over the three corners) over res_high_po, mirrored
       by 80 unit copies. Where the resistor corner runs against the transistor
       corner the tracking is about 70% (the block bench at the four crossings);
       an amplifier loop would cure it and is not built.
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
     - None yet: 30 fF a side halves it at some cost in speed. It lasts only
       while the search runs (about 250 ns after each reset).
     - open; comparator bench
   * - D-2
     - moderate
     - Each comparator evaluation pulls the IF common mode down by about 60 mV
       and kicks the difference by up to 16 mV.
     - The decision 1.5 periods after each DAC change sees a residue of about
       0.08 mV; the comparator is idle outside the search.
     - row offset_trim (cal bench)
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
     - Once arclo_core is drawn its extracted netlist replaces the schematic in
       the gain and ifbw benches (signoff's layout key); until then both rows
       are judged on the schematic and the drawn core is listed as pending.
     - signoff/pending (arclo_core)
   * - R2-3
     - moderate
     - Dividing .noise by the gain of the C_c-shorted copy leaves out the
       coupling loss and reads 5% low.
     - The noise bench runs .noise on the shorted copy only and divides by the
       transient gain of the normal block in the same deck.
     - row input_noise

Figures behind the serious findings
-----------------------------------

Each figure below was printed by ``signoff sim signoff/arclo.toml BENCH
--corner tt,ss_cold,ff_hot --samples 0`` on the schematic of commit 4ff8005,
nominal devices, in the order tt / ss_cold / ff_hot.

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
     - replica: pm_deg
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
