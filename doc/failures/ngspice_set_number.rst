A label read as a number
========================

In the triode bench, ``set size = 1p75_0p35`` stored 1e-12 and ``set size =
5_1`` stored 5: ngspice reads an unquoted value that starts like a number as a
number, with its scale suffix. The figures came out as ratio_nominal_5 and
ratio_nominal_1E-12.

Fix: labels are quoted, ``set size = "1p75_0p35"``.
