# Irolatch build and test

PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := tub cts_pair tub_min cts_pair_min
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard irolatch/*.py irolatch/primitives/*.py)

.PHONY: all requirements gds netlists cells junctions pictures kit-lvs guard-ring tub-tie unit signoff test clean

all: requirements gds netlists junctions

# Install the Python packages that the project imports
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# Draw every library cell
gds: $(GDS)

$(GDS) &: $(SOURCES)
	$(KLAYOUT) -zz -r irolatch/build.py -rd out=build/gds

# Write netlists for signoff's rebuilt check
netlists:
	$(PYTHON) -m irolatch.netlists build/cells

# Renew the committed netlists after a change of sizes
cells:
	$(PYTHON) -m irolatch.netlists cells

# List the tub and well junctions for the benches
junctions: gds
	$(PYTHON) -m irolatch.library junctions build/junctions --gds build/gds

# Render the pictures that the README shows
pictures: gds
	$(KLAYOUT) -zz -r irolatch/pictures.py -rd gds=build/gds -rd out=doc/pictures

# Compare every cell with the kit's KLayout LVS deck
kit-lvs: gds
	$(PYTHON) -m irolatch.kit_lvs $(CELLS)

# Check the guard ring around every tub
guard-ring: gds
	for cell in tub tub_min; do $(PYTHON) -m irolatch.checks.guard_ring build/gds/$$cell.gds --expect-tubs 1 || exit 1; done
	for cell in cts_pair cts_pair_min; do $(PYTHON) -m irolatch.checks.guard_ring build/gds/$$cell.gds --expect-tubs 2 || exit 1; done

# Check that every tub ring is tied to its net
tub-tie: gds
	for cell in tub tub_min; do $(PYTHON) -m irolatch.checks.tub_tie build/gds/$$cell.gds --net ISO --expect-tubs 1 || exit 1; done
	for cell in cts_pair cts_pair_min; do $(PYTHON) -m irolatch.checks.tub_tie build/gds/$$cell.gds --net VOUT --expect-tubs 2 || exit 1; done

# Run the own tests
unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/pump.toml

test: unit kit-lvs guard-ring tub-tie signoff

clean:
	rm -rf build
