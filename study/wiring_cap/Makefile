ROOT := $(abspath ../..)
RUN := $(ROOT)/build/study/wiring_cap

.PHONY: run
run:
	mkdir -p $(RUN)
	cd $(RUN) && ngspice -b $(CURDIR)/wiring_cap.sp -o wiring_cap.log
	! grep -E '^(Error|Warning)|failed' $(RUN)/wiring_cap.log
	grep -E '^(case|wire_|weight3|error|hand)' $(RUN)/wiring_cap.log
