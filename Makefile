# gosmatch

CELLS ?=
BENCHES := snm write read_snm compare offset vref kickback sense flop write_path keeper keeper_hold
DATASHEETS := gm_tcam_cell gm_bitcell8t

# the virtual environment that every Python step runs from, made by PYTHON3 from pyproject.toml
PYTHON3 ?= python3.11
VENV ?= .venv
EXTRAS := test,cace
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
export PATH := $(abspath $(VENV))/bin:$(PATH)

# the packages that pyproject.toml names for gosmatch and its EXTRAS, for the install line
REQUIRES = $$($(PYTHON3) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
    print(", ".join(p["dependencies"] + [d for e in "$(EXTRAS)".split(",") for d in p["optional-dependencies"][e]]))')

# xschem and pip need a home; give them one inside build/ when the caller has none
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all venv cells benches lock test check-matching check-implants signoff study datasheet clean

all: cells benches

venv: $(INSTALLED)

# make the environment when it is missing, fill it again when pyproject.toml is newer;
# the stamp is written last, so a failed install is tried again by the next make
$(INSTALLED): pyproject.toml
	@command -v $(PYTHON3) >/dev/null 2>&1 || { \
	    echo "make: $(PYTHON3) is not on PATH; the set-up needs Python 3.11 with venv and tkinter" >&2; exit 1; }
	@packages=$(REQUIRES) || { \
	    echo "make: pyproject.toml does not name the packages of gosmatch and its $(EXTRAS) extras" >&2; exit 1; }; \
	echo "make: installing gosmatch and $$packages into $(VENV) (pip install -e '.[$(EXTRAS)]')"
	@test -x $(PYTHON) || $(PYTHON3) -m venv $(VENV) || { \
	    echo "make: $(PYTHON3) -m venv $(VENV) failed" >&2; exit 1; }
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[$(EXTRAS)]' || { \
	    echo "make: pip install -e '.[$(EXTRAS)]' into $(VENV) failed; $(VENV) is kept and the next make tries again" >&2; exit 1; }
	@touch $@

cells: $(INSTALLED)
	$(PYTHON) -m gosmatch build $(CELLS)

# netlist the xschem testbenches into plain ngspice decks
benches: cells
	@mkdir -p build/benches "$$HOME/.xschem"
	@for bench in $(BENCHES); do \
	    echo "xschem: xschem/tb_$$bench.sch -> build/benches/$$bench.spice"; \
	    rm -f build/benches/$$bench.spice; \
	    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	        -o build/benches -N $$bench.spice xschem/tb_$$bench.sch > build/benches/$$bench.log 2>&1; \
	    test -s build/benches/$$bench.spice || { cat build/benches/$$bench.log; echo "xschem wrote no netlist for $$bench" >&2; exit 1; }; \
	    if grep 'IS MISSING' build/benches/$$bench.spice; then echo "xschem found no symbol for the instances above in $$bench" >&2; exit 1; fi; \
	done

test: $(INSTALLED)
	@mkdir -p "$$HOME/.xschem"
	$(PYTHON) -m pytest -v tests

# centroid, dummy and ring check of every matched primitive, from its GDS and schematic
PRIMITIVES = $(shell $(PYTHON) -c "from gosmatch.cells import PRIMITIVES; print(*(p.name for p in PRIMITIVES))")

check-matching: cells
	@test -n "$(PRIMITIVES)" || { echo "no primitive to check" >&2; exit 1; }
	@failed=0; for cell in $(PRIMITIVES); do \
	    $(PYTHON) -m gosmatch.check.matching build/gds/$$cell.gds build/spice/$$cell.spice || failed=1; \
	done; exit $$failed

# the kit's implant rules that the installed DRC decks leave out (doc/implants.md), on every cell
LIBRARY = $(shell $(PYTHON) -c "from gosmatch.library import CELLS; print(*CELLS)")

check-implants: cells
	@test -n "$(LIBRARY)" || { echo "no cell to check" >&2; exit 1; }
	$(PYTHON) -m gosmatch.check.implants $(foreach cell,$(LIBRARY),build/gds/$(cell).gds)

signoff: all
	signoff run signoff/tcam.toml

# read SNM study on the extracted cells; matplotlib comes with the test extra
study: all
	signoff sim signoff/tcam.toml read_snm
	$(PYTHON) -m gosmatch.study build/signoff/tcam.sim.read_snm/spec/read_snm doc/studies \
	    --run "$$(date -u +%F), $$(signoff --version 2>&1 | head -1), $$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1)"

# CACE datasheets of the storage cells over corners, temperatures and supplies; needs the cace extra
# Keep one datasheet and one parameter at a time, since every xschem started from the kit's xschemrc
# listens on TCP port 2022.
datasheet: all
	$(PYTHON) cace/derive_templates.py
	@rm -rf build/cace/runs
	@mkdir -p "$$HOME/.xschem"
	@for sheet in $(DATASHEETS); do \
	    echo "cace: cace/$$sheet.yaml"; \
	    $(PYTHON) -m cace cace/$$sheet.yaml -j 2 --parallel-parameters 1 --max-runs 1 \
	        --run-path build/cace/runs/$$sheet --no-progress-bar --no-plot || exit 1; \
	    $(PYTHON) cace/check_run.py cace/$$sheet.yaml build/cace/runs/$$sheet || exit 1; \
	done

# copy the locked specification into place; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
