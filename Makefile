# gruel: the exact commands that build the example arrays and run the sign-off.
#   make            set-up (venv), build the example arrays and the channel's cells ldx_integ, ldx_count, ldx_comp, ldx_dac, ldx_bias and ldx_mod (the main job)
#   make test       set-up, pytest, then the sign-off configurations side by side (one make job each, up to
#                   nproc), each with its builds and gruel check; their outputs in turn; then the pending list
#   make check-mir8 build mir8, run gruel check build/mir8, then its sign-off (signoff run signoff/mir8.toml);
#                   check-ldx_channel and check-CELL for a channel cell run the channel's whole sign-off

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

DESIGNS := mir8 pair capbank pmir resbank
CHANNEL_CELLS := ldx_integ ldx_count ldx_comp ldx_dac ldx_bias ldx_mod
RUNS := $(DESIGNS) ldx_channel
NPROC := $(shell nproc)

.PHONY: all setup test pytest clean
all: build/mir8/mir8.gds build/pair/pair.gds build/capbank/capbank.gds build/pmir/pmir.gds build/resbank/resbank.gds \
     build/ldx_integ/ldx_integ.gds build/ldx_count/ldx_count.gds build/ldx_comp/ldx_comp.gds \
     build/ldx_dac/ldx_dac.gds build/ldx_bias/ldx_bias.gds build/ldx_mod/ldx_mod.gds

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

build/resbank/resbank.gds: $(VENV)/.done $(SRC)
	gruel resbank --unit res_xhigh_po:w=0.35,l=20 --pattern DAABBAAD --guard ptap -o build/resbank

build/ldx_integ/ldx_integ.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_integ

build/ldx_count/ldx_count.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_count

build/ldx_comp/ldx_comp.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_comp

build/ldx_dac/ldx_dac.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_dac

build/ldx_bias/ldx_bias.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_bias

build/ldx_mod/ldx_mod.gds: $(VENV)/.done $(SRC)
	gruel tile ldx_mod

pytest: $(VENV)/.done
	python -m pytest -q

# gruel's own layout check, then the sign-off of one design; the verdict is the last line (only SIGNOFF PASS is signed off).
CHANNEL_GDS := $(foreach c,$(CHANNEL_CELLS),build/$(c)/$(c).gds)
.PHONY: $(addprefix check-,ldx_channel $(CHANNEL_CELLS))

.SECONDEXPANSION:
check-%: build/$$*/$$*.gds
	gruel check build/$*
	$(SIGNOFF) run signoff/$*.toml

# The channel's cells share one configuration, so each of them runs all of it.
check-ldx_channel: $(CHANNEL_GDS)
	for c in $(CHANNEL_CELLS); do gruel check build/$$c || exit 1; done
	$(SIGNOFF) run signoff/ldx_channel.toml

$(addprefix check-,$(CHANNEL_CELLS)): check-%: $(CHANNEL_GDS)
	gruel check build/$*
	$(SIGNOFF) run signoff/ldx_channel.toml

# One make job a sign-off configuration, so that they run side by side; each writes build/runs/NAME.out.
run-ldx_channel: $(CHANNEL_GDS)
	@mkdir -p build/runs
	@set -o pipefail; { for c in $(CHANNEL_CELLS); do gruel check build/$$c || exit 1; done; \
	  /usr/bin/time -f "time: signoff run signoff/ldx_channel.toml: %e s wall, %U s user + %S s sys CPU" \
	    $(SIGNOFF) run signoff/ldx_channel.toml; } > build/runs/ldx_channel.out 2>&1

run-%: build/$$*/$$*.gds
	@mkdir -p build/runs
	@set -o pipefail; { gruel check build/$* && \
	  /usr/bin/time -f "time: signoff run signoff/$*.toml: %e s wall, %U s user + %S s sys CPU" \
	    $(SIGNOFF) run signoff/$*.toml; } > build/runs/$*.out 2>&1

test: pytest
	@status=0; rm -rf build/runs; \
	/usr/bin/time -f "time: the sign-off runs side by side: %e s wall, %U s user + %S s sys CPU" \
	  $(MAKE) --no-print-directory -k -j$(NPROC) $(addprefix run-,$(RUNS)) || status=1; \
	for d in $(RUNS); do echo "== $$d"; cat build/runs/$$d.out 2>/dev/null || { echo "no output: its build failed"; status=1; }; done; \
	echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
