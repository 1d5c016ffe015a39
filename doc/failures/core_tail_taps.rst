Tail fingers far from a tap
===========================

With the tail fingers at 9/3 um the four tail rows of the drawn core stand
38 um high and 48 um wide inside the p+ ring, and Magic reported 21 errors of
LU.2 (n-diffusion more than 15 um from a p-tap).

Fix: the tails are drawn as two blocks of two rows, each with a p+ tap strip
across the ring above it; their VBN combs are joined on met3 beside the src
trunk. DRC, LVS and extraction pass (signoff run signoff/arclo_core.toml).
