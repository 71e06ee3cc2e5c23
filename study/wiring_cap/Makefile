STUDY := wiring_cap
FIGURES := case|wire_|weight3|error|hand
include ../study.mk
