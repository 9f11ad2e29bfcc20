# grucap_ctrl: the d_cosim image and the logic bench

RTL_SOURCES := rtl/grucap_ctrl.sv rtl/grucap_ctrl_cosim.sv

# The image must come from the same Icarus release as the libvvp that ngspice's ivlng loads,
# or ngspice stops with a version error. Here that is the one in /usr/local/bin.
IVERILOG ?= iverilog

.PHONY: rtl logic

rtl: build/rtl/grucap_ctrl_cosim.vvp

build/rtl/grucap_ctrl_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s grucap_ctrl_cosim -o $@ $(RTL_SOURCES)

logic:
	SIGNOFF_DIR=build/logic bash benches/logic.sh
