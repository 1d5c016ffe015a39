Vectors across runs in one deck
===============================

Cause: after ``reset`` and a second ``tran``, vectors made in the first run
(the logic threshold, the offset at code 32) belong to the first plot and are
not found, so the gain bench's second-run code check and the cal bench's
pre-trim offset failed.

Fix: the second run names them by plot (``tran1.half``, ``tran1.v32``).
