ROOT := $(abspath ../..)
RUN := $(ROOT)/build/study/phase_gap

.PHONY: run
run:
	mkdir -p $(RUN)
	cd $(RUN) && ngspice -b $(CURDIR)/phase_gap.sp -o phase_gap.log
	! grep -E '^(Error|Warning)|failed' $(RUN)/phase_gap.log
	grep -E '^(pedestal|step_in|lowest)' $(RUN)/phase_gap.log
