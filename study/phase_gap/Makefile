STUDY := phase_gap
FIGURES := pedestal|step_in|lowest
include ../study.mk
