PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SHELL := bash
BUILD := build
MAG := $(BUILD)/mag
export TCLLIBPATH := $(CURDIR)/tcl

LIBRARY := $(wildcard tcl/coalt/*.tcl)
CELLS := sinkdac lib_pmirror lib_interdigit lib_row
SCRIPTS := design/stim_channel/cells.tcl design/library/cells.tcl

.PHONY: all cells test test-tcl check-layout signoff clean

all: cells

cells: $(MAG)/.built

$(MAG)/.built: $(SCRIPTS) $(LIBRARY)
	mkdir -p $(MAG)
	for script in $(SCRIPTS); do \
	    (cd $(MAG) && COALT_SCRIPT=$(CURDIR)/$$script $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null > cells.out 2>&1) || { cat $(MAG)/cells.out; exit 1; }; \
	done
	for cell in $(CELLS); do test -s $(MAG)/$$cell.mag && test -s $(MAG)/$$cell.spice || { echo "missing $$cell"; exit 1; }; done
	touch $@

test: test-tcl check-layout signoff

check-layout: cells
	cd $(MAG) && COALT_SCRIPT=$(CURDIR)/design/checks.tcl $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null 2>&1 | grep -E '^(centroid|ring) |^error' ; exit $${PIPESTATUS[0]}

test-tcl:
	mkdir -p $(BUILD)/tests
	cd $(BUILD)/tests && COALT_SCRIPT=$(CURDIR)/tests/tcl/all.tcl $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null

# signoff's verdict decides; the pending list is printed either way
signoff: cells
	status=0; signoff run signoff/stim_channel.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
