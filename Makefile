# Irolatch build and test

PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SOURCES := $(wildcard irolatch/*.py irolatch/primitives/*.py irolatch/blocks/*.py)
# Every KLayout run goes through irolatch.klayout_run, which gives it a private
# TMPDIR, because the kit's PCell library writes modules under fixed names there
KLAYOUT_RUN := $(PYTHON) -m irolatch.klayout_run

.PHONY: all requirements sizes gds netlists cells junctions lef views pictures kit-lvs guard-ring tub-tie centroid antenna terminal-voltage terminal-voltage-extracted after-signoff veriloga outside-ci runtime size-review unit controller controller-bench regulation-plots datasheet clock-comparison crossings signoff checks test clean

all: requirements sizes gds netlists junctions lef controller

# Install the Python packages that the project imports
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# Size the pump into build/sizes.py. The build never writes irolatch/sizes.py:
# copy build/sizes.py over it when the sizes are meant to change
sizes: requirements
	$(PYTHON) -m irolatch.sizing build/sizes.py

# Draw every library cell
gds: build/gds/stamp

build/gds/stamp: $(SOURCES)
	$(KLAYOUT_RUN) irolatch/build.py out=build/gds
	touch $@

# Write netlists for signoff's rebuilt check
netlists:
	$(PYTHON) -m irolatch.netlists build/cells

# Renew the committed netlists after a change of sizes
cells:
	$(PYTHON) -m irolatch.netlists cells

# List the tub and well junctions for the benches
junctions: gds
	$(PYTHON) -m irolatch.library junctions build/junctions --gds build/gds
	$(PYTHON) benches/clock_include.py --gds build/gds --out build/clock_bench
	$(PYTHON) benches/pump_include.py --gds build/gds --out build/pump_bench
	$(PYTHON) benches/regulation_include.py --out build/pump_bench

# Write the pump's LEF abstract. Copy build/lef/pump.lef over views/pump.lef
# when the layout changes; signoff's rebuilt check compares the two
lef: gds
	$(PYTHON) -m irolatch.lef build/gds/pump.gds --out build/lef/pump.lef

# Export the regulation testbench's netlist from its xschem schematic.
# Renew the committed one with `python3 -m irolatch.views netlist --out views`
XSCHEM ?= xschem
views:
	$(PYTHON) -m irolatch.views netlist --out build/views --xschem $(XSCHEM)

# Render the pictures that the README shows
pictures: gds
	$(KLAYOUT_RUN) irolatch/pictures.py gds=build/gds out=doc/pictures

# Compare every cell with the kit's KLayout LVS deck
kit-lvs: gds
	$(PYTHON) -m irolatch.kit_lvs $$($(PYTHON) -m irolatch.library names)

# Check the guard ring around every tub
guard-ring: gds
	$(PYTHON) -m irolatch.library tubs > build/tubs.txt
	while read cell count net; do \
		$(PYTHON) -m irolatch.checks.guard_ring build/gds/$$cell.gds --expect-tubs $$count || exit 1; \
	done < build/tubs.txt

# Check that every tub ring is tied to its net
tub-tie: gds
	$(PYTHON) -m irolatch.library tubs > build/tubs.txt
	while read cell count net; do \
		$(PYTHON) -m irolatch.checks.tub_tie build/gds/$$cell.gds --net $$net --expect-tubs $$count || exit 1; \
	done < build/tubs.txt

# Check that every capacitor of every MIM array has its centroid on the array's centre
centroid: gds
	for cell in $$($(PYTHON) -m irolatch.library names); do \
		case $$cell in cap_array*) $(PYTHON) -m irolatch.checks.centroid build/gds/$$cell.gds --expect-capacitors 6 || exit 1;; esac; \
	done

# Run the kit's antenna deck on the pump
antenna: gds
	$(PYTHON) -m irolatch.checks.antenna build/gds/pump.gds --topcell pump

# Judge the voltage across every MOS device of the clock path and pump at ff 0 C
terminal-voltage: requirements
	$(PYTHON) -m irolatch.checks.terminal_voltage bench --jobs 2

# Judge the same voltages on the extracted clock generator and pump, from signoff's clock bench at ff 0 C
terminal-voltage-extracted: requirements
	$(PYTHON) -m irolatch.checks.terminal_voltage extracted
	$(PYTHON) -m irolatch.checks.terminal_voltage extracted --deck build/signoff/pump/spec/steady/ff_0/run.sp \
		--clock clkout --out build/terminal_voltage/extracted_pump

# Print the run-time table of signoff's bench runs, for doc/runtime.rst
runtime: requirements
	$(PYTHON) -m irolatch.runtime --out build/runtime.rst

# Score the generators on random sizes; gates nothing
SEED ?= 1
COUNT ?= 4
size-review: requirements
	$(PYTHON) -m irolatch.size_review --seed $(SEED) --count $(COUNT)

# Name the controller's tools and outputs
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
CONTROLLER := build/controller
CONTROLLER_BENCH := tests/controller/burst_controller_tb.v

# Bench one design at both park levels
# Judge the log rather than vvp's status, since vvp ends 0 after a runtime error.
define controller_run
	for park in 0 1; do \
		run=$(CONTROLLER)/$(2)_park$$park; \
		echo "controller bench: $(1) with CLKOUT parked at $$park"; \
		$(IVERILOG) -g2012 -Wall -Wno-timescale -Pburst_controller_tb.PARK_LEVEL=$$park \
			-o $$run.vvp $(CONTROLLER_BENCH) $(1) || exit 1; \
		$(VVP) -n $$run.vvp 2>&1 | tee $$run.log; \
		if grep -q -E "FAIL|ERROR|FATAL|error" $$run.log || ! grep -q "^controller bench: PASS$$" $$run.log; then \
			echo "controller bench: FAIL: $(1) with CLKOUT parked at $$park, see $$run.log"; exit 1; \
		fi; \
	done
endef

# Build the burst controller's library for ngspice's d_cosim, for benches/regulation.sp
controller: $(CONTROLLER)/burst_controller.so

$(CONTROLLER)/burst_controller.so: rtl/burst_controller.v irolatch/controller.py
	$(PYTHON) -m irolatch.controller rtl/burst_controller.v --out $(CONTROLLER)

# Run the burst controller's bench on the RTL, then on the netlist that Yosys writes from it
controller-bench:
	for tool in $(IVERILOG) $(VVP) $(YOSYS); do \
		command -v $$tool >/dev/null 2>&1 || { echo "controller bench: missing tool $$tool"; exit 1; }; \
	done
	mkdir -p $(CONTROLLER)
	$(call controller_run,rtl/burst_controller.v,rtl)
	$(YOSYS) -q -l $(CONTROLLER)/yosys.log -s rtl/synth.ys
	cat $(CONTROLLER)/burst_controller_stat.txt
	$(call controller_run,$(CONTROLLER)/burst_controller_synth.v,synth)

# Draw the regulation and cold-start benches' waveforms from signoff's run folders
# Set SPEC_RUNS to X/spec to draw a `signoff sim --out X` run. signoff names
# the 100 nA row's folder after its at value, tt_27_iload_1e-07.
SPEC_RUNS ?= build/signoff/pump/spec
REGULATION_PLOT := $(PYTHON) -m irolatch.regulation_plot
regulation-plots: requirements
	$(REGULATION_PLOT) $(SPEC_RUNS)/regulation/tt_27 doc/pictures/regulation_tt27_no_load.png \
		--title "Regulation bench at tt, 0.4 V, 27 C with no load"
	$(REGULATION_PLOT) $(SPEC_RUNS)/regulation/tt_27_iload_1e-07 doc/pictures/regulation_tt27_100na.png \
		--title "Regulation bench at tt, 0.4 V, 27 C with a 100 nA load"
	$(REGULATION_PLOT) $(SPEC_RUNS)/regulation/ss_0_iload_1e-07 doc/pictures/regulation_ss0_100na.png \
		--title "Regulation bench at ss, 0.4 V, 0 C with a 100 nA load"
	$(REGULATION_PLOT) $(SPEC_RUNS)/regulation/ff_0_iload_1e-07 doc/pictures/regulation_ff0_100na.png \
		--title "Regulation bench at ff, 0.4 V, 0 C with a 100 nA load"
	$(REGULATION_PLOT) $(SPEC_RUNS)/cold_start/ss_0 doc/pictures/cold_start_ss0.png --bench cold_start \
		--title "Cold-start bench at ss, 0.4 V, 0 C"

# Regenerate the datasheet's tables and plots from a signoff run
# Set DATASHEET_RUNS to the spec folder of a run of signoff/pump_benches.toml,
# DATASHEET_RUN to the words that name it, and LOAD_SWEEPS to the spec folders
# of `signoff sim signoff/pump.toml load --at iload=...` runs
DATASHEET_CONFIG ?= signoff/pump_benches.toml
DATASHEET_RUNS ?= build/datasheet/benches/spec
DATASHEET_RUN ?= $(error set DATASHEET_RUN to the name of the run in $(DATASHEET_RUNS))
LOAD_SWEEPS ?= build/datasheet/load_sweep_typical/spec build/datasheet/load_sweep_slow/spec
LOAD_RUN ?= $(error set LOAD_RUN to the name of the load sweeps in $(LOAD_SWEEPS))
datasheet: requirements lef
	$(PYTHON) -m irolatch.datasheet --values $(DATASHEET_RUNS)/values.csv --run "$(DATASHEET_RUN)" \
		--config $(DATASHEET_CONFIG) $(foreach sweep,$(LOAD_SWEEPS),--load-values $(sweep)/values.csv) \
		--load-run "$(LOAD_RUN)" --lef views/pump.lef --out doc
	$(REGULATION_PLOT) $(DATASHEET_RUNS)/cold_start/tt_27 doc/pictures/datasheet_cold_start.png --bench cold_start \
		--title "Cold-start bench at tt, 0.4 V, 27 C"
	$(PYTHON) -m irolatch.veriloga compare --runs $(DATASHEET_RUNS) --out build/veriloga
	{ printf '%s\n\n' ".. Copied by make datasheet from build/veriloga/comparison.rst, do not edit." \
		"Figures of $(DATASHEET_RUN) and of the model views/pump.va."; \
		cat build/veriloga/comparison.rst; } > doc/datasheet_model.rst
	@echo "datasheet: regenerated the tables and plots of doc/datasheet.rst from $(DATASHEET_RUNS)"

# Rewrite the clock comparison's table and picture from its finished runs.
# python3 -m irolatch.clock_comparison makes the runs, outside CI
CLOCK_COMPARISON_RUNS ?= build/clock_comparison
clock-comparison: requirements
	$(PYTHON) -m irolatch.clock_comparison --from $(CLOCK_COMPARISON_RUNS)

# Rewrite the corner crossings' table from their finished runs.
# python3 -m irolatch.crossings --run --jobs 3 makes the runs, outside CI
CROSSING_RUNS ?= build/crossings
crossings: requirements
	$(PYTHON) -m irolatch.crossings --from $(CROSSING_RUNS) --out doc/crossings_table.rst

# Run the own tests
unit: all
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff --ignore=tests/outside_ci

# Run the tests that read signoff's runs: the Monte Carlo samples that once
# voided, and the Verilog-A model against the extracted pump at tt 27 C
after-signoff: requirements
	$(PYTHON) -m pytest -q tests/after_signoff

# Compare the pump's Verilog-A model with signoff's extracted pump at tt 27 C,
# and write build/veriloga/comparison.rst for the datasheet
veriloga: requirements
	$(PYTHON) -m irolatch.veriloga compare

# Run the cases kept out of CI for their cost, the NMOS-only fault of design
# review L3 and every row of the corner crossings (doc/crossings.rst)
outside-ci: requirements gds
	$(PYTHON) -m pytest -q tests/outside_ci

signoff: all
	signoff run signoff/pump.toml

# Run the own tests beside signoff, two jobs at a time, since the tests take one
# core for about nine minutes and CI has two. Then judge what signoff's runs left.
checks: unit kit-lvs guard-ring tub-tie centroid antenna terminal-voltage controller-bench

test:
	$(MAKE) -j2 --output-sync=line --no-print-directory checks signoff
	$(MAKE) --no-print-directory terminal-voltage-extracted after-signoff runtime veriloga

clean:
	rm -rf build
