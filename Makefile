# ------------------------------------------------------------
# Makefile  netlists, sequencer, benches and sign-off
# ------------------------------------------------------------

PDK        ?= sky130A
CONFIG     := signoff/puffin.toml
CELLS      := tia_ota tia_fb idac tmirror cds_sc fc_ota bias
CORE_CELLS := tia_ota tia_fb idac
NETLISTS   := $(CELLS:%=build/xschem/%.spice) build/core/tia_core.spice
PYTHON     ?= python3
SIGNOFF    ?= signoff

# xschem wants a writable ~/.xschem, so give it one inside build/
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM      := HOME=$(XSCHEM_HOME) xschem --rcfile design/xschemrc -n -s -q -x \
               --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all kit netlists rtl gds layout png typ corners mc tester crossings test unit clean

all: netlists rtl gds

# ------------------------------------------------------------
# kit check
# ------------------------------------------------------------
kit:
	@if [ -z "$(PDK_ROOT)" ]; then \
	  echo "error: PDK_ROOT is not set; point it at the folder that holds $(PDK)" >&2; exit 2; fi
	@if [ ! -f "$(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice" ]; then \
	  echo "error: kit $(PDK) not found under $(PDK_ROOT) (no libs.tech/combined/sky130.lib.spice)" >&2; exit 2; fi

# ------------------------------------------------------------
# netlists of the leaf cells
# ------------------------------------------------------------
netlists: kit $(NETLISTS)

build/xschem/%.spice: design/%.sch design/%.sym design/xschemrc | kit
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# the core's schematic for LVS: its level and its three leaf cells
build/core/tia_core.spice: design/tia_core.spice $(CORE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ > $@

# ------------------------------------------------------------
# drawn core: Magic draws it, signoff checks and extracts it
# ------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

gds: build/layout/tia_core.gds

build/layout/tia_core.gds: layout/tia_core.tcl $(CORE_CELLS:%=layout/%.tcl) | kit
	@mkdir -p build/layout
	$(MAGIC) layout/tia_core.tcl > build/layout/tia_core.log 2>&1 || { tail -20 build/layout/tia_core.log >&2; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@" >&2; exit 1; }

layout: netlists gds
	$(SIGNOFF) run signoff/core.toml --only drc,lvs
	$(SIGNOFF) extract signoff/core.toml tia_core

# picture of the drawn core for the README; needs the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
png: build/layout/tia_core.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py $< tia_core doc/tia_core.png \
	    --lyp $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# ------------------------------------------------------------
# sequencer for d_cosim
# ------------------------------------------------------------
rtl: build/seq.vvp

build/seq.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------
# runs
# ------------------------------------------------------------
typ: netlists rtl gds
	$(SIGNOFF) sim $(CONFIG) cycle --corner tt --samples 0

corners: netlists rtl gds
	$(SIGNOFF) sim $(CONFIG) cycle --samples 0

mc: netlists rtl gds
	$(SIGNOFF) sim $(CONFIG) cycle --corner tt

tester: netlists rtl gds
	$(SIGNOFF) sim $(CONFIG) tester

# each block's shortest bench at the crossing corners, outside CI
crossings: netlists rtl gds
	$(PYTHON) tools/crossings.py --signoff $(SIGNOFF)

# ------------------------------------------------------------
# tests: sign-off of every configuration, then the project's own
# ------------------------------------------------------------
test: netlists rtl gds
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory unit || status=1; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
