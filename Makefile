# critra: venv, cell build, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# ngspice loads the IHP models through $PDK, and the machine's default is another kit
export PDK := ihp-sg13g2

# scikit-rf, matplotlib and pytest pull these in, pinned so that a new release cannot change a run
INDIRECT = contourpy==1.3.3 cycler==0.12.1 fonttools==4.69.1 iniconfig==2.3.1 kiwisolver==1.5.1 \
	packaging==26.4 pandas==3.1.2 pillow==13.0.0 pluggy==1.7.0 pygments==2.21.0 pyparsing==3.3.4 \
	python-dateutil==4.0.0 typing-extensions==4.16.0 tzdata==2026.6

CONFIGS = signoff/primitives.toml signoff/lna.toml

VENV = build/venv
INSTALLED = $(VENV)/.installed
PYTHON = $(VENV)/bin/python
CRITRA = $(VENV)/bin/critra

# The venv goes first on PATH for pytest and signoff, because bench scripts and fault
# commands call python3 and must get the interpreter that holds scikit-rf.
VENV_PATH = PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: install cells lna-views lna lna-signoff test clean

install: $(INSTALLED)

# We take $PYTHON_EXE first and try every candidate by running it, because CI's HOME is empty
# and a pyenv shim found on PATH may then fail to find its versions.
$(INSTALLED): pyproject.toml Makefile
	@if [[ ! -x $(PYTHON) ]]; then \
		base=""; \
		for candidate in $${PYTHON_EXE:-} $$(type -ap python3.11 python3); do \
			if "$$candidate" -c 'import ensurepip, sys, venv; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then \
				base=$$candidate; \
				break; \
			fi; \
		done; \
		if [[ -z "$$base" ]]; then echo "no Python 3.11 interpreter found" >&2; exit 1; fi; \
		echo "venv from $$base"; \
		mkdir -p build; \
		"$$base" -m venv $(VENV); \
	fi
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_INPUT=1 $(PYTHON) -m pip install -e '.[test]' $(INDIRECT)
	touch $@

cells: $(INSTALLED)
	$(CRITRA) build cells/*.toml -o build/cells

# the LNA's schematic netlist and the extracted core's wiring, which only its benches include
lna-views: cells
	$(VENV_PATH) $(PYTHON) design/lna/schematic.py --check --netlist build/lna
	$(VENV_PATH) $(PYTHON) design/lna/wiring.py

# the LNA's figures on the schematic: op and sp at tt with its Touchstone file and plot, and noise and
# stability at every corner with their plots, all in build/lna
LNA_CORNERS = tt slow_hot fast_cold fast_hot
lna: lna-views
	$(VENV_PATH) signoff sim signoff/lna.toml op --corner tt --schematic --samples 0
	$(VENV_PATH) signoff sim signoff/lna.toml sp --corner tt --schematic --samples 0
	$(VENV_PATH) $(PYTHON) -m critra.rf plot --data build/signoff/lna.sim.sp/spec/sp/tt/sp.data -o build/lna
	$(VENV_PATH) signoff sim signoff/lna.toml noise --schematic --samples 0
	$(VENV_PATH) $(PYTHON) -m critra.noise plot --output build/lna/noise.png $(addprefix build/signoff/lna.sim.noise/spec/noise/,$(LNA_CORNERS))
	$(VENV_PATH) signoff sim signoff/lna.toml wide --schematic --samples 0
	$(VENV_PATH) $(PYTHON) -m critra.rf stability --output build/lna/stability.png $(addprefix build/signoff/lna.sim.wide/spec/wide/,$(LNA_CORNERS))

lna-signoff: lna-views
	$(VENV_PATH) signoff run signoff/lna.toml

# Only SIGNOFF PASS signs a configuration off. The LNA has no layout yet, so its verdict can be no better
# than OPEN, and there only FAIL and ERROR stop the run; signoff exits 0 on OPEN and PARTIAL.
test: $(INSTALLED)
	$(VENV_PATH) $(PYTHON) -m pytest
	$(MAKE) lna-views
	for config in $(CONFIGS); do \
		name=$$(basename "$$config" .toml); \
		log=build/$$name.signoff.log; \
		$(VENV_PATH) signoff run "$$config" | tee "$$log"; \
		verdict=$$(tail -n 1 "$$log"); \
		case "$$name:$$verdict" in \
			*:"SIGNOFF PASS"|*:"SIGNOFF PASS "*) ;; \
			lna:"SIGNOFF OPEN"|lna:"SIGNOFF OPEN "*) ;; \
			*) echo "$$name not signed off: $$verdict" >&2; exit 1 ;; \
		esac; \
	done

# the venv under build/ is kept
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true
	rm -rf .pytest_cache critra.egg-info
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
