# Converter logic and measurement scripts

RTL := rtl/brecyl_cosim.sv rtl/brecyl_logic.sv rtl/brecyl_ctrl.sv \
       rtl/brecyl_correct.sv rtl/brecyl_trim.sv
COSIM := build/brecyl_logic.vvp

.PHONY: all logic test cases crossings clean

all: logic

logic: $(COSIM)

# d_cosim image, loaded by ngspice through ivlng. The image must come from the
# same Icarus release as the libvvp that ngspice loads (13 here), so check
# which iverilog is first on the path when ngspice rejects the image.
$(COSIM): $(RTL)
	@command -v iverilog >/dev/null || { echo "error: iverilog not found" >&2; exit 1; }
	@mkdir -p build
	iverilog -g2012 -Wall -s brecyl_cosim -o $@ $(RTL)

test: $(COSIM)
	@for tool in tclsh iverilog vvp; do \
	    command -v $$tool >/dev/null || { echo "error: $$tool not found" >&2; exit 1; }; \
	done
	tclsh tests/all.tcl

# The wrdata inputs in tests/cases are generated, run this after changing them.
cases:
	@command -v tclsh >/dev/null || { echo "error: tclsh not found" >&2; exit 1; }
	tclsh tests/cases/make_cases.tcl

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# The table goes to build/crossings/table.txt; doc/crossings.rst keeps the recorded one.
crossings:
	@command -v tclsh >/dev/null || { echo "error: tclsh not found" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice not found" >&2; exit 1; }
	tclsh scripts/crossings.tcl -jobs $(or $(JOBS),2)

clean:
	rm -f $(COSIM) build/brecyl_logic_check.vvp
