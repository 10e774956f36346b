# gosmatch

PYTHON ?= python3
CELLS ?=

.PHONY: all cells lock pending-start test signoff clean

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

# start the open-items list from the locked copy, once
pending-start:
	test ! -e signoff/pending
	cp ../shared/lock/signoff/pending signoff/pending

clean:
	rm -rf build
