Comparison in an ngspice control block
======================================

Cause: in ``.control``, ``let b = v(x) > half`` is read as output redirection,
so ``b`` took the value of ``v(x)`` and a file named ``half`` was written. The
gain bench then loaded code bits of 1.8 instead of 1.

Fix: every comparison in the benches uses ``gt`` and ``lt`` on scalars that
were assigned first (``let level = v(code5)[last]``, ``let b5 = level gt half``).
