# Stock flow

`python3 flow/run.py`, from the project root, takes the calibration search (logic/arclo_cal.sv)
through OpenROAD-flow-scripts at `$FLOW_HOME` on sky130hd, in an emptied build/flow. The flow's
own output goes to build/flow/flow.log and progress to standard error.

It prints `violations` (routing DRC errors plus antenna nets and pins after detailed routing),
`setup_slack_ns` and `hold_slack_ns` (the worst of the slow and fast corners, timed again by
OpenSTA on the routed block with flow/slack.tcl and checked against the flow's own report), then
the cell area, cell count and power for the datasheet, which it also writes to
build/flow/summary.txt. It exits non-zero when the flow or any reading fails.

The constraints are in flow/arclo_cal.sdc, with the 5% derate that the flow has no variable for.
The signoff bench is `command = "python3 flow/run.py"`; tests/test_flow.py tests the readers in
flow/figures.py without running the flow.
