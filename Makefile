# kawa-boost build

PDK_ROOT ?= /opt/pdk
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELLS := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_VERILOG := $(STDCELL_DIR)/verilog/sg13g2_stdcell.v $(STDCELL_DIR)/verilog/sg13g2_udp.v
PYTHON ?= python3
BLOCKS := cells/kawa_boost.spice cells/doubler_core.spice cells/lsdrv.spice \
          cells/clkgen.spice cells/divider.spice cells/comparator.spice
TOP_NETS := vdd 0 clk vref en vplus cal_done

.PHONY: all run test pytest kit_rules clean

all: build/calsar.spice build/calsar.vvp build/calsar_cosim.spice build/calsar_cosim.vvp \
     build/stress/pump.ctl build/layout/comparator.gds build/comparator_estimated.spice model

include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk

# calibration logic, mapped to kit cells
# Until the logic is placed, every net carries 1 fF plus 1 fF for each cell
# pin on it, about 10 um of route a pin.
build/calsar.json: rtl/calsar.sv flow/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/calsar_synth.log -c flow/synth.tcl -- build

build/calsar.spice: build/calsar.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(STDCELLS) $@ --top calsar --include $(STDCELLS) \
	    --wire 1 1

# comparator schematic with its wire estimates, for the models configuration
build/comparator_estimated.spice: cells/comparator.spice cells/comparator_wires.spice
	@mkdir -p build
	sed -e '/^\.ends comparator/e cat cells/comparator_wires.spice' $< > $@

# calibration logic in co-simulation for the whole-circuit benches
# The gate netlist runs in Icarus on the kit's cell models, behind kit input
# and output cells. Icarus warns that it cannot model the cells' timing paths
# (ifnone), so those warnings go to the log.
build/calsar_cosim.vvp: benches/calsar_cosim.sv build/calsar.json $(STDCELL_VERILOG)
	iverilog -g2012 -s calsar_cosim -o $@ benches/calsar_cosim.sv build/calsar_gates.v \
	    $(STDCELL_VERILOG) > build/calsar_cosim.log 2>&1 || (cat build/calsar_cosim.log; exit 1)

build/calsar_cosim.spice: build/calsar.json flow/cosim_netlist.py flow/spice_netlist.py
	$(PYTHON) flow/cosim_netlist.py $< $(STDCELL_LIB) $(STDCELLS) $@ --top calsar \
	    --vvp '$$ROOT/build/calsar_cosim.vvp' --wire 1 1

# calibration logic for the offset bench's co-simulation
build/calsar.vvp: rtl/calsar.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# stress probes of the pump, drivers and level shifters
build/stress/pump.ctl: $(BLOCKS) build/calsar.spice meas/stress.py
	@mkdir -p build/stress
	$(PYTHON) meas/stress.py $(BLOCKS) build/calsar.spice --top kawa_boost --path xdut \
	    --nets "$(TOP_NETS)" --blocks doubler_core,lsdrv --output build/stress/pump

# whole regulator at typical
# signoff sim judges every row of a bench at the conditions given here, so a
# row meant for another load (iq_noload at 50 uA) reads as missed. The target
# fails only when a run gives no figures; make test judges the rows.
run: all
	@mkdir -p build/run
	-signoff sim signoff/kawa_boost.toml startup --corner tt --out build/run/startup \
	    | tee build/run/startup.log
	-signoff sim signoff/kawa_boost.toml regulation --corner tt --at iload=50e-6 \
	    --out build/run/regulation | tee build/run/regulation.log
	@grep -q '^startup tt: .*vplus_final=' build/run/startup.log \
	    || { echo "run: the start-up gave no figures"; exit 1; }
	@grep -q '^regulation tt .*vplus_mean=' build/run/regulation.log \
	    || { echo "run: the regulation run gave no figures"; exit 1; }
	@echo "run: start-up and regulation at tt finished; figures above"

# every sign-off configuration, then the unit tests
# The small configurations run beside the regulator's on two cores, and their
# logs are printed after it.
test: all
	@status=0; pids=""; mkdir -p build/test; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|signoff/kawa_boost.toml) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j 2 > build/test/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	echo "== signoff run signoff/kawa_boost.toml"; \
	signoff run signoff/kawa_boost.toml -j $$(nproc) || status=1; \
	for entry in $$pids; do \
	    name=$${entry#*:}; \
	    wait $${entry%%:*} || status=1; \
	    echo "== signoff run signoff/$$name.toml"; \
	    cat build/test/$$name.log; \
	done; \
	echo "== kit rules on the drawn comparator"; \
	$(MAKE) --no-print-directory kit_rules || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# LU.b and wide-metal spacing on the drawn comparator
kit_rules: build/layout/comparator.gds
	$(PYTHON) flow/kit_rules.py $< comparator --strict

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
