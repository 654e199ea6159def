# gruel: the exact commands that build the example arrays and run the sign-off.
#   make            set-up (venv), build the example arrays and the integrator block ldx_integ (the main job)
#   make test       set-up, pytest, then for every design: build, gruel check, signoff run; the same for the
#                   channel's cells (SIGNOFF OPEN while cells are pending); then the pending list
#   make check-mir8 build mir8, run gruel check build/mir8, then its sign-off (signoff run signoff/mir8.toml)

SHELL := /bin/bash
PYTHON_BASE ?= python3.11
VENV := .venv
# The sign-off runs with the caller's own PATH and no PYTHONPATH, as `signoff run` is typed in a fresh shell.
CALLER_PATH := $(PATH)
SIGNOFF := env -u PYTHONPATH PATH="$(CALLER_PATH)" signoff
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
# gruel runs from ./src, so a copy of the project (as the sign-off's planted faults make) runs its own code
export PYTHONPATH := src

DESIGNS := mir8 pair capbank pmir

.PHONY: all setup test pytest check-% clean
all: build/mir8/mir8.gds build/pair/pair.gds build/capbank/capbank.gds build/pmir/pmir.gds build/ldx_integ/ldx_integ.gds

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet klayout==0.30.12 pytest==8.3.4
	# gruel itself runs from src/ (a .pth entry) through a launcher: no build backend is fetched
	echo "$(CURDIR)/src" > $$($(VENV)/bin/python -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/gruel.pth
	printf '#!/bin/sh\nexec "$(CURDIR)/$(VENV)/bin/python" -m gruel "$$@"\n' > $(VENV)/bin/gruel
	chmod +x $(VENV)/bin/gruel
	touch $@

SRC := $(wildcard src/gruel/*.py src/gruel/blocks/*.py)

build/mir8/mir8.gds: $(VENV)/.done $(SRC)
	gruel mirror --unit nfet_01v8_lvt:w=2,l=1 --ratio 1:8 --pattern DAAAADAAAAD --rows 2 --guard ptap -o build/mir8

build/pair/pair.gds: $(VENV)/.done $(SRC)
	gruel pair --unit pfet_01v8_lvt:w=4,l=0.5 --pattern ABBA/BAAB --dummies 1 --guard nwell -o build/pair

build/capbank/capbank.gds: $(VENV)/.done $(SRC)
	gruel capbank --unit cap_mim_m3_1:w=5,l=5 --count 4 --shield met2 -o build/capbank

build/pmir/pmir.gds: $(VENV)/.done $(SRC)
	gruel mirror --unit pfet_01v8_lvt:w=10,l=20 --ratio 1:1 --pattern DADDAD --guard nwell -o build/pmir

build/ldx_integ/ldx_integ.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_integ

pytest: $(VENV)/.done
	python -m pytest -q

# gruel's own layout check, then the sign-off of one design; the verdict is the last line (only SIGNOFF PASS is signed off).
.SECONDEXPANSION:
check-%: build/$$*/$$*.gds
	gruel check build/$*
	$(SIGNOFF) run signoff/$*.toml

test: pytest
	@set -o pipefail; status=0; \
	for d in $(DESIGNS); do \
	  $(MAKE) --no-print-directory build/$$d/$$d.gds || status=1; \
	  gruel check build/$$d || status=1; \
	  /usr/bin/time -f "time: signoff run signoff/$$d.toml: %e s wall, %U s user + %S s sys CPU" \
	    $(SIGNOFF) run signoff/$$d.toml || status=1; \
	done; \
	$(MAKE) --no-print-directory build/ldx_integ/ldx_integ.gds || status=1; \
	gruel check build/ldx_integ || status=1; \
	/usr/bin/time -f "time: signoff run signoff/ldx_channel.toml: %e s wall, %U s user + %S s sys CPU" \
	  $(SIGNOFF) run signoff/ldx_channel.toml || status=1; \
	echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
