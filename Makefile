# critra: install, cell build, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= python3

# ngspice loads the IHP models through $PDK, and the machine's default is another kit
export PDK := ihp-sg13g2

# scikit-rf and pytest pull these in, pinned so that a new release cannot change a run
INDIRECT = iniconfig==2.3.1 packaging==26.4 pandas==3.1.2 pluggy==1.7.0 pygments==2.21.0 \
	python-dateutil==4.0.0 scipy==1.17.1 typing-extensions==4.16.0 tzdata==2026.6

# Scripts folder of PYTHON. It holds critra and goes first on PATH for signoff, because
# bench scripts call python3 and must get the interpreter that holds scikit-rf.
SCRIPTS = $(or $(shell $(PYTHON) -c 'import sysconfig; print(sysconfig.get_path("scripts"))'),$(error $(PYTHON) does not run))
CRITRA = $(SCRIPTS)/critra

.PHONY: install cells test clean

install:
	$(PYTHON) -m pip install -e '.[test]' $(INDIRECT)

cells:
	$(CRITRA) build cells/*.toml -o build/cells

# signoff exits 0 on OPEN and PARTIAL, so only its last line tells a pass
test:
	$(PYTHON) -m pytest
	$(MAKE) cells
	mkdir -p build
	PATH="$(SCRIPTS):$$PATH" signoff run signoff/primitives.toml | tee build/primitives.signoff.log
	verdict=$$(tail -n 1 build/primitives.signoff.log); \
	if [[ "$$verdict" != "SIGNOFF PASS" && "$$verdict" != "SIGNOFF PASS "* ]]; then echo "primitives not signed off: $$verdict" >&2; exit 1; fi

# the CI venv under build/ is kept
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true
	rm -rf .pytest_cache critra.egg-info
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
