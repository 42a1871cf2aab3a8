PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build
MAG := $(BUILD)/mag
export TCLLIBPATH := $(CURDIR)/tcl

LIBRARY := $(wildcard tcl/coalt/*.tcl)
CELLS := sinkdac

.PHONY: all cells test test-tcl signoff clean

all: cells

cells: $(MAG)/.built

$(MAG)/.built: design/stim_channel/cells.tcl $(LIBRARY)
	mkdir -p $(MAG)
	cd $(MAG) && COALT_SCRIPT=$(CURDIR)/design/stim_channel/cells.tcl $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null > cells.out 2>&1 || { cat cells.out; exit 1; }
	for cell in $(CELLS); do test -s $(MAG)/$$cell.mag && test -s $(MAG)/$$cell.spice || { echo "missing $$cell"; exit 1; }; done
	touch $@

test: test-tcl signoff

test-tcl:
	mkdir -p $(BUILD)/tests
	cd $(BUILD)/tests && COALT_SCRIPT=$(CURDIR)/tests/tcl/all.tcl $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null

# signoff's verdict decides; the pending list is printed either way
signoff: cells
	status=0; signoff run signoff/stim_channel.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
