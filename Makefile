PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= 2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SHELL := bash
BUILD := build
MAG := $(BUILD)/mag
export TCLLIBPATH := $(CURDIR)/tcl

LIBRARY := $(wildcard tcl/coalt/*.tcl)
CELLS := sinkdac cmp1_in mc1 scn ota1_in s5 s5_bare c1 lib_pmirror lib_interdigit lib_row lib_m00 lib_m24 lib_m32 lib_m33 lib_m30 lib_m39 hold sink_bias source switches sink monitor lib_btied lib_nested lib_wide lib_pwide lib_cap
SCRIPTS := design/stim_channel/cells.tcl design/library/cells.tcl
NETLISTS := design/stim_channel/hold.tcl design/stim_channel/stim_channel.spice design/stim_channel/sink_bias.spice design/stim_channel/sink.place design/stim_channel/switches.place design/stim_channel/monitor.place design/library/lib_btied.spice design/library/lib_btied.place design/library/lib_nested.spice design/library/lib_cap.spice
SIZES := $(BUILD)/sizes.tcl
STUDY := tcl/study/sigma.tcl tcl/study/unit_sigma.tcl

.PHONY: all cells cosim test test-tcl test-python test-rtl check-layout signoff crossings s5-sizing clean

all: cells cosim

cells: $(MAG)/.built

# unit size of the sink DAC, from a Monte Carlo of a unit pair
$(SIZES): $(STUDY) signoff/stim_channel.limits.toml design/stim_channel/sink_bias.spice
	mkdir -p $(BUILD)/study
	tclsh tcl/study/unit_sigma.tcl -jobs $(JOBS) -out $(BUILD)/study -sizes $@.part \
	    -report $(BUILD)/study/unit_sizing_table.rst
	mv $@.part $@

$(MAG)/.built: $(SCRIPTS) $(NETLISTS) $(LIBRARY) $(SIZES)
	mkdir -p $(MAG)
	for script in $(SCRIPTS); do \
	    (cd $(MAG) && COALT_SIZES=$(CURDIR)/$(SIZES) COALT_SCRIPT=$(CURDIR)/$$script $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null > cells.out 2>&1) || { cat $(MAG)/cells.out; exit 1; }; \
	done
	for cell in $(CELLS); do test -s $(MAG)/$$cell.mag && test -s $(MAG)/$$cell.spice || { echo "missing $$cell"; exit 1; }; done
	touch $@

# the sequencer and alarm latch as Verilator models for ngspice's d_cosim, short and full timing
RTL := rtl/stim_ctrl.v rtl/stim_seq.v rtl/alarm_latch.v
COSIM := $(BUILD)/cosim/short/stim_ctrl.so $(BUILD)/cosim/full/stim_ctrl.so

cosim: $(COSIM)

$(BUILD)/cosim/%/stim_ctrl.so: $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b -- vlnggen -top stim_ctrl -GSHORT=$(if $(filter short,$*),1,0) \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.out 2>&1 || { cat vlnggen.out; exit 1; }
	test -s $@

test: test-rtl test-tcl test-python check-layout signoff

# the sequencer alone under Icarus, and its synthesized outputs, in both timings
test-rtl:
	mkdir -p $(BUILD)/rtl
	for short in 0 1; do \
	    iverilog -g2012 -P stim_ctrl_tb.SHORT=$$short -o $(BUILD)/rtl/stim_ctrl_tb_$$short \
	        tests/rtl/stim_ctrl_tb.v $(RTL) || exit 1; \
	    vvp -n $(BUILD)/rtl/stim_ctrl_tb_$$short || exit 1; \
	    python3 tests/rtl/flop_outputs.py -top stim_ctrl -set SHORT=$$short $(RTL) || exit 1; \
	done

check-layout: cells
	cd $(MAG) && COALT_SCRIPT=$(CURDIR)/design/checks.tcl $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null 2>&1 | grep -E '^(centroid|neighbours|ring) |^error' ; exit $${PIPESTATUS[0]}

test-tcl: cells
	mkdir -p $(BUILD)/tests
	cd $(BUILD)/tests && COALT_SCRIPT=$(CURDIR)/tests/tcl/all.tcl $(MAGIC) $(CURDIR)/tcl/batch.tcl < /dev/null

test-python: cells cosim
	python3 -m pytest -q tests/python

# signoff's verdict decides; the pending list is printed either way
signoff: cells cosim
	status=0; signoff run signoff/stim_channel.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the corner crossings, by hand outside CI; figures go into doc/crossings.rst
CROSSINGS := ss_cold_low ff_hot_low ss_hot_bcs ff_cold_wcs
crossings: cells cosim
	for corner in $(CROSSINGS); do \
	    for bench in dac_dc compliance sink_op replica source_op charge alarm; do \
	        signoff sim signoff/crossings.toml $$bench --schematic --corner $$corner --samples 0 || exit 1; \
	    done; \
	done
	for corner in tt ss_hot ff_cold sf fs; do \
	    signoff sim signoff/crossings.toml sink_op source_op --schematic --corner $$corner --samples 0 || exit 1; \
	done

# sizes of the S5 hold switch, by hand outside CI; the table goes into doc/s5.rst
s5-sizing:
	python3 benches/s5_sizing.py --jobs $(JOBS) --out $(BUILD)/s5 --report $(BUILD)/s5/s5_sizing_table.rst

clean:
	rm -rf $(BUILD)
