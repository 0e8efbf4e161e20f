export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3

# every target runs in the project's own virtual environment, made by install
# from $(PYTHON); a Debian python3 refuses a pip install outside one (PEP 668)
PYTHON ?= python3
VENV := $(CURDIR)/.venv
export VIRTUAL_ENV := $(VENV)
export PATH := $(VENV)/bin:$(PATH)

# the generator of this tree, also in a copy where signoff plants a fault
FLINT := python3 -m flint_divider.cli

APT_PACKAGES := make patch python3 python3-pip python3-venv
CELL_SETS := $(sort $(wildcard cells/*/*.yaml))
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

export DEBIAN_FRONTEND := noninteractive
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_ROOT_USER_ACTION := ignore

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.ONESHELL:

# wall time of each stage, for the CI log
define timed
timed() {
	local name=$$1 start=$$(date +%s) status=0
	"$${@:2}" || status=$$?
	echo "stage $$name: $$(( $$(date +%s) - start )) s"
	return $$status
}
endef

.PHONY: all install build char test abut

all:
	@$(MAKE) install
	$(MAKE) build
	$(MAKE) char

install:
	@$(timed)
	missing=$$(for package in $(APT_PACKAGES); do
		[ "$$(dpkg-query -W -f='$${db:Status-Status}' $$package 2>/dev/null)" = installed ] || echo $$package
	done)
	if [ -n "$$missing" ]; then
		timed apt-update $(SUDO) apt-get update -qq
		timed apt-install $(SUDO) apt-get install -y -qq --no-install-recommends $$missing
	fi
	if [ ! -x "$(VENV)/bin/python3" ]; then
		timed venv $(PYTHON) -m venv "$(VENV)"
	fi
	timed pip-install "$(VENV)/bin/python3" -m pip install -q pytest -e .

build:
	@$(timed)
	if [ -z "$(CELL_SETS)" ]; then
		echo "no parameter sets under cells/" >&2
		exit 1
	fi
	timed build $(FLINT) build $(CELL_SETS)
	timed headroom $(FLINT) headroom

# the measured tables come from the netlists that signoff extracts from the layouts
char:
	@$(timed)
	timed extract signoff extract signoff/ecl.toml
	timed char $(FLINT) char
	timed datasheet $(FLINT) datasheet

# pending is printed even when signoff fails, so that the log shows what is open
test:
	@$(timed)
	timed pytest python3 -m pytest -q tests
	timed abut $(PYTHON_EXE) tools/abut_drc.py
	status=0
	timed signoff signoff run signoff/ecl.toml || status=$$?
	cat signoff/pending
	exit $$status

abut:
	@$(timed)
	timed abut $(PYTHON_EXE) tools/abut_drc.py
