A note inside a printed number
==============================

ngspice wrote "Note: vlon: dc value used for op instead of transient time=0
value." on stderr into the middle of a quad_point line of stdout, so the model
bench read 40 rows of 41 and failed.

Fix: tools/model.py sends each run's stderr to a file of its own and checks
both files for errors.
