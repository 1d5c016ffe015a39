Trim step over 1.5 mV with the units' mismatch
==============================================

With the DAC units' mismatch drawn, the largest step at ff_hot, 1.98 V was
1.510 and 1.568 mV in the two fixed-seed samples (1.40 mV without mismatch).
Raising R_L for the replica at ff_cold would have raised R_eff and the step
further, while the span at 1.62 V was already near its 30 mV limit.

Cause: the unit current followed 1/R_poly alone, but R_eff is R_L in parallel
with the fixed 10 kohm of the IF load, and the load PMOS, then in triode at
1.62 V, lowered R_eff at the low supply only (step ratio 1.98 V to 1.62 V up to
1.28).

Fix: the unit current is 44% a threshold-difference current over res_high_po
and 56% a fixed copy of IREF, in the ratio of 1/R_L to 1/10 kohm, and the load
PMOS stays saturated at 1.62 V. The step over every corner and crossing is
1.06 to 1.24 mV without mismatch, the largest with mismatch 1.378 mV and the
smallest span 32.5 mV (trim bench, rows trim_lsb and trim_range).
