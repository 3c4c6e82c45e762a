# synthesised logic as sky130_fd_sc_hd transistors, for the power bench
# include from the top Makefile, or run from the project's root: make -f flow/gates.mk gates

PYTHON ?= python3
GATES := build/logic/siacor_logic_gates.spice

.PHONY: gates
gates: $(GATES)

$(GATES): rtl/siacor_logic.sv flow/config.mk flow/constraint.sdc siacor/flow.py
	$(PYTHON) -m siacor.flow --gates $@
