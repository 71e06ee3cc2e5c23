ROOT := $(abspath ../..)
RUN := $(ROOT)/build/study/$(STUDY)

.PHONY: run
run:
	mkdir -p $(RUN)
	cd $(RUN) && ngspice -b $(CURDIR)/$(STUDY).sp -o $(STUDY).log
	! grep -E '^(Error|Warning)|failed' $(RUN)/$(STUDY).log
	grep -E '^($(FIGURES))' $(RUN)/$(STUDY).log
