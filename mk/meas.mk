.PHONY: test-meas meas-cases

test-meas:
	tclsh tests/run.tcl

meas-cases:
	tclsh tests/cases/make_cases.tcl
