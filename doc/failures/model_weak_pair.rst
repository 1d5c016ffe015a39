Two-tone run off its slope with a weak pair
===========================================

With the planted LVT reference the pair carries a few tens of uA. Its cubic
fit over +-0.1 V took the curve's saturation for a third-order term, and at
-35 dBm the products sat near ngspice's 1 uV voltage tolerance: IM3 rose 3.5 to
4.2 dB a dB and the model bench gave no figure, so the fault was no catch.

Fix: the pair is swept in 5 mV steps and fitted to seventh order over +-50 mV,
and the two-tone deck sets vntol 1e-12 and abstol 1e-15. The fault reads
-9.21 dBm at ff_cold.
