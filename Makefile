# ------------------------------------------------------------------------------
# Makefile    Netlists, benches and tests of the rail modulator
# ------------------------------------------------------------------------------

LEAVES  := bias integrator1 integrator2 comparator feedback_dac
PDK_ROOT ?= /opt/pdk
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
XHOME   := build/xschem_home
NETLISTS := $(LEAVES:%=build/%.spice)

export PDK = ihp-sg13g2
export PDK_ROOT

.DELETE_ON_ERROR:

.PHONY: all netlists conversion duty test pytest signoff deps clean

all: netlists

# ------------------------------------------------------------------------------
# Python packages the measurements import
# ------------------------------------------------------------------------------

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and parallel runs need the memory undo.
build/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x \
	  --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	  --tcl 'set undo_type memory' -o build -N $*.spice $<
	grep -q '^\*\*\.subckt $* ' $@

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

conversion: netlists deps
	signoff sim signoff/railmeter.toml conversion --corner typical

# Clock duty of 45 and 55 %, recorded in the datasheet, not gating
duty: netlists deps
	signoff sim signoff/railmeter.toml conversion --corner typical --at duty=0.45,0.55

pytest: netlists deps
	$(PYTHON) -m pytest -q tests

signoff: netlists deps
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
