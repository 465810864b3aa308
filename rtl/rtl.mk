# RTL
IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/rovtrack_ctrl.vvp

$(RTL_BUILD)/rovtrack_ctrl.vvp: rtl/rovtrack_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s rovtrack_ctrl -o $@ $<
