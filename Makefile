# ==============================================================================
# Makefile -- Aitlow voltage reference
# ==============================================================================
SIGNOFF  ?= signoff
PYTHON   ?= python3
KLAYOUT  ?= klayout
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decoder figures flow layout model netlist rules startup test tools

all: startup

tools:
	@for tool in $(SIGNOFF) ngspice $(PYTHON) patch $(KLAYOUT) $(IVERILOG) $(VVP); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
# One KLayout script a block, layout/BLOCK.py writes build/layout/BLOCK.gds.
# Each run gets its own TMPDIR, because the kit's PCell library writes and
# deletes fixed-name files in the temporary folder, and two layout builds at
# once (the planted faults of two configurations) then break each other.
DRAWN := core ota startup
GDS   := $(DRAWN:%=build/layout/%.gds)

layout: tools
	@mkdir -p build/layout
	@for block in $(DRAWN); do \
	  rm -f build/layout/$$block.gds; \
	  echo "$(KLAYOUT) -zz -r layout/$$block.py"; \
	  scratch=$$(mktemp -d); \
	  TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/$$block.py; status=$$?; rm -rf $$scratch; \
	  [ $$status -eq 0 ] || exit 1; \
	  test -s build/layout/$$block.gds || { echo "layout/$$block.py wrote no build/layout/$$block.gds" >&2; exit 1; }; \
	done

# layout pictures and datasheet curves (doc/curves.py needs a PYTHON with matplotlib)
figures: layout
	@for block in $(DRAWN); do $(KLAYOUT) -zz -rd block=$$block -r layout/plot.py || exit 1; done
	$(PYTHON) doc/curves.py

# LU.b and wide-metal spacing, measured by the project's own script
rules: layout
	@for gds in $(GDS); do echo "$(PYTHON) layout/rules.py $$gds"; $(PYTHON) layout/rules.py $$gds || exit 1; done

# ------------------------------------------------------------------------------
# Main job: power-up at the typical corner
# ------------------------------------------------------------------------------
startup: layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/vref.toml startup --corner typical --samples 0 > build/startup.log 2>&1 || { cat build/startup.log; exit 1; }
	@figures=$$(grep '^startup typical temp=27 vdd=1.2:' build/startup.log | tr ' ,' '\n\n' | grep -E '^(vref|settle_us|idd_ua)='); \
	echo "$$figures"; \
	[ "$$(echo "$$figures" | grep -c =)" -eq 3 ] || { cat build/startup.log; echo "startup figures missing" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
model: tools
	@mkdir -p build/model
	$(IVERILOG) -g2012 -s tb_vref_model -o build/model/tb_vref_model model/vref_model.sv model/tb_vref_model.sv
	@$(VVP) -n build/model/tb_vref_model > build/model/tb_vref_model.log 2>&1; status=$$?; \
	cat build/model/tb_vref_model.log; \
	[ $$status -eq 0 ] && tail -n 1 build/model/tb_vref_model.log | grep -Eqx '[0-9]+ passed, 0 failed' \
	  || { echo "the model testbench did not end in 'N passed, 0 failed'" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Trim decoder
# ------------------------------------------------------------------------------
# RTL testbench around the model
decoder: tools
	@mkdir -p build/decoder
	$(IVERILOG) -g2012 -s tb_trim_decoder -o build/decoder/tb_trim_decoder \
	  rtl/trim_decoder.sv model/vref_model.sv rtl/tb_trim_decoder.sv
	@$(VVP) -n build/decoder/tb_trim_decoder > build/decoder/tb_trim_decoder.log 2>&1; status=$$?; \
	cat build/decoder/tb_trim_decoder.log; \
	$(PYTHON) benches/decoder.py build/decoder/tb_trim_decoder.log $$status

# stock OpenROAD flow in build/flow
flow:
	flow/run.sh

# routed cells as kit SPICE
netlist: flow
	$(YOSYS) -q -c flow/spice.tcl

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: rules model
	$(PYTHON) tests/run_tests.py
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status
