Crossing record cut short
=========================

``make crossings`` failed on the trim bench at every crossing with "figure
lsb_mv: not a number or a range: '1.1808 and 9 more'".

Cause: tools/crossings.py read each bench's figures from the one line that
``signoff sim`` prints for a run, and signoff cuts a long line after some
figures ("and 9 more"). Once the trim deck echoed its picked codes and
windows, its line grew past the cut and the post's own figures (lsb_mv,
range_mv) fell off it.

Fix: a line that ends in "and N more" is completed from the post's own log
in the run's folder (spec/BENCH/RUN/post.log); a cut line without exactly one
run folder, or a post log with a garbled line, fails the run. Tests in
tests/test_crossings.py.
