PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2
# longest first; signoff spreads its own runs over the cores, so configurations run one at a time
CONFIGS := signoff/pipeline_sg13g2.toml signoff/primitives_sg13g2.toml signoff/primitives_sky130.toml signoff/pipeline_sky130.toml
JOBS ?= $(shell nproc)

.PHONY: all help layouts cell schematics pictures benches cace datasheets test pytest check-rings signoff proofs
.PHONY: cace-check clean

all: layouts

help:
	@echo "make                          set up .venv and build every layout and netlist of both kits into build/"
	@echo "make cell KIT=sky130 CELL=c   build one cell of one kit (its GDS, rings list and netlist)"
	@echo "make schematics [KIT=sky130]  rewrite the committed xschem schematics and symbols (xschem/KIT/) from the sizes table"
	@echo "make pictures                 draw each kit's storage-cell schematic as docs/KIT_pipeline_cell.svg (xschem)"
	@echo "make benches                  write each kit's storage-cell testbenches (benches/KIT/*.sch) from benches/*.sp"
	@echo "make cace                     write each kit's CACE datasheet and templates (cace/KIT/) from the limits and benches"
	@echo "make datasheets               run CACE on both kits' datasheets, schematic and extracted, into build/cace/KIT/report"
	@echo "make test                     the unit tests, the ring check and every sign-off run, one at a time"
	@echo "make pytest                   the unit tests only"
	@echo "make check-rings              the ring check on every listed guard ring"
	@echo "make signoff                  every sign-off configuration, longest first"
	@echo "make cace-check               CACE's transfer at tt against signoff sim on the schematic, both kits"
	@echo "make proofs                   the storage cell's settling against its RC and its noise against kT/C, from the sign-off runs"
	@echo "make clean                    remove build/"
	@echo "The cells are: $$($(PY) -c 'from elmpac.build import CELLS; print(*CELLS)' 2>/dev/null)"

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,cace]'
	touch $@

layouts: $(VENV)/.installed
	for kit in $(KITS); do $(PY) -m elmpac.build $$kit || exit 1; done

cell: $(VENV)/.installed
	@test -n "$(KIT)" -a -n "$(CELL)" || { echo "make cell needs KIT=... and CELL=..."; exit 2; }
	$(PY) -m elmpac.build $(KIT) --cell $(CELL)

schematics: $(VENV)/.installed
	$(PY) -m elmpac.schematic $(or $(KIT),$(KITS))

pictures: $(VENV)/.installed
	$(PY) -m elmpac.schematic $(KITS) --svg pipeline_cell

benches: $(VENV)/.installed
	$(PY) -m elmpac.benches $(KITS)

cace: $(VENV)/.installed
	$(PY) -m elmpac.cace $(KITS)

# every row of both datasheets on the schematic and on signoff's extracted netlist; not part of make test
datasheets: layouts
	$(PY) -m elmpac.datasheets $(KITS) -j $(JOBS)

test: all pytest check-rings signoff proofs cace-check

pytest: $(VENV)/.installed
	$(PY) -m pytest -q

# every guard ring that the generator lists must be one closed loop
check-rings: layouts
	status=0; \
	for kit in $(KITS); do \
	    for rings in build/$$kit/gds/*.rings.json; do \
	        $(PY) -m elmpac.checks.ring_closure $${rings%.rings.json}.gds || status=1; \
	    done; \
	done; \
	exit $$status

signoff: layouts
	$(PY) -m elmpac.ci -j $(JOBS) $(CONFIGS)

# the comparisons read the runs that make signoff leaves in build/signoff/
proofs:
	for kit in $(KITS); do \
	    $(PY) -m elmpac.checks.settling_rc $$kit || exit 1; \
	    $(PY) -m elmpac.checks.noise_ktc $$kit || exit 1; \
	done

cace-check: layouts
	for kit in $(KITS); do $(PY) -m elmpac.checks.cace_signoff $$kit || exit 1; done

clean:
	rm -rf build
