# gosmatch

PYTHON ?= python3
CELLS ?=

.PHONY: all cells lock test signoff clean

all: cells

cells:
	$(PYTHON) -m gosmatch build $(CELLS)

test:
	$(PYTHON) -m pytest -v tests

signoff: cells
	signoff run signoff/tcam.toml

# copy the locked specification into place; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
