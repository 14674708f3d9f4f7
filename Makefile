# Converter logic and measurement scripts

RTL := rtl/brecyl_cosim.sv rtl/brecyl_logic.sv rtl/brecyl_ctrl.sv \
       rtl/brecyl_correct.sv rtl/brecyl_trim.sv
COSIM := build/brecyl_logic.vvp

.PHONY: all logic test cases ramp comparator crossings clean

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

# The 16-step ramp at typical in fast mode, then its codes. signoff sim judges
# every row that the ramp bench feeds, model_agreement among them, which has
# no figure until the real-number model exists. The exit status is therefore
# taken from signoff's own verdict on the two ramp rows in its table, and any
# other row of the table is printed with its status.
RAMP_OUT := build/signoff/brecyl.sim.ramp
RAMP_RUN := $(RAMP_OUT)/spec/ramp

ramp: $(COSIM)
	@signoff sim signoff/brecyl.toml ramp --corner typ --at slow=0 || true; \
	run=$$(ls -d $(RAMP_RUN)/typ* 2>/dev/null | head -n 1); \
	if [ -z "$$run" ] || [ ! -s "$$run/codes.txt" ]; then \
	    echo "error: the ramp left no codes.txt under $(RAMP_RUN)" >&2; exit 1; \
	fi; \
	echo "codes ($$run/codes.txt):"; tr '\n' ' ' < "$$run/codes.txt"; echo; \
	grep -hE '^(min_step_codes|max_error_codes|ocm_error_mv|decision_window_ns) =' "$$run"/*.log || \
	    { echo "error: no figures in the logs of $$run" >&2; exit 1; }; \
	table=$(RAMP_OUT)/spec/table.md; \
	[ -s "$$table" ] || { echo "error: signoff left no $$table" >&2; exit 1; }; \
	awk -F' *[|] *' 'NR > 2 { \
	        if ($$2 ~ /^16-step ramp, least code step/) { \
	            ramp++; print "row " $$2 ": " $$9; if ($$9 !~ /^met/) bad++ \
	        } else print "row " $$2 ": " $$9 " (not a ramp row, so it does not set the exit status)" \
	    } \
	    END { if (ramp != 2) { print "error: " ramp + 0 " of 2 ramp rows in the table" > "/dev/stderr"; exit 1 } \
	          exit bad > 0 }' "$$table"

# Trip points of both comparators against input common mode, one corner a run.
# The deck has no row, so it runs from a configuration of its own under build/,
# and a corner fails here unless all 14 trip points are printed.
CORNERS := typ slow slow_cold fast

comparator:
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/brecyl.limits.toml"' 'name = "brecyl-comparator"' '' \
	    '[library]' 'cells = ["comparator", "subadc"]' 'schematic = "circuits/{cell}.sp"' '' \
	    '[[bench]]' 'name = "comparator_trip"' 'deck = "benches/comparator_trip.sp"' \
	    > build/comparator_trip.toml
	@status=0; for corner in $(CORNERS); do \
	    out=build/signoff/comparator_trip_$$corner; \
	    signoff sim build/comparator_trip.toml comparator_trip --corner $$corner --out $$out || status=1; \
	    found=$$(cat $$out/spec/comparator_trip/*/run.log 2>/dev/null | grep -cE '^[hl]_trip_mv_cm[0-9]+ = '); \
	    if [ "$$found" -ne 14 ]; then \
	        echo "error: $$corner printed $$found of 14 trip points" >&2; status=1; \
	    fi; \
	done; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# The table goes to build/crossings/table.txt; doc/crossings.rst keeps the recorded one.
crossings:
	@command -v tclsh >/dev/null || { echo "error: tclsh not found" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice not found" >&2; exit 1; }
	tclsh scripts/crossings.tcl -jobs $(or $(JOBS),2)

clean:
	rm -f $(COSIM) build/brecyl_logic_check.vvp build/comparator_trip.toml
