SHELL := /bin/bash
TCLSH ?= tclsh
SIGNOFF ?= signoff

.PHONY: study cases library test unit signoff bench

study: cases library
	$(TCLSH) scripts/study.tcl

cases:
	@test -f tests/cases/single.spef || $(TCLSH) scripts/make_cases.tcl

library:
	$(TCLSH) scripts/library.tcl tt

test: library unit signoff

unit:
	@mkdir -p build
	$(TCLSH) tests/all.tcl 2>&1 | tee build/unit.out; test $${PIPESTATUS[0]} -eq 0

signoff:
	$(SIGNOFF) run signoff/vemora.toml

bench:
	$(TCLSH) scripts/bench.tcl
