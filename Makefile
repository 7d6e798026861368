# ----------------------------------------------------------------------------
# Makefile  build, report and sign-off of aropixelsizer
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
PYTHON   := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD    ?= build
APS_BUILD = $(BUILD)

export PDK_ROOT PDK APS_BUILD

CELLS    := aps_pixel aps_array4 aps_sample aps_column aps_core4

# Cells entered for sign-off, whose extraction the benches take
SIGNED   := aps_pixel aps_array4 aps_sample aps_column aps_core4
GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACT  := $(CELLS:%=$(BUILD)/ext/%.spice)

# Cells drawn by make pictures
PICTURE_CELLS := aps_pixel aps_sample aps_column aps_core4

.PHONY: all layouts netlists report extracted pdcap plots pictures sizing crossings attempts test unit layoutcheck lag-accuracy lag-accuracy-extracted settling pedestal signoff lock clean

# ---- build -----------------------------------------------------------------

all: report pdcap

layouts: $(GDS)

netlists: $(EXTRACT)

$(BUILD)/gds/aps_pixel.gds: layout/aps_pixel.tcl layout/common.tcl
	@mkdir -p $(BUILD)/log
	$(MAGIC) layout/aps_pixel.tcl > $(BUILD)/log/aps_pixel.gen.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/aps_pixel.gen.log; exit 1; }

$(BUILD)/gds/aps_array4.gds: layout/aps_array4.tcl layout/common.tcl $(BUILD)/gds/aps_pixel.gds
	@mkdir -p $(BUILD)/log
	$(MAGIC) layout/aps_array4.tcl > $(BUILD)/log/aps_array4.gen.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/aps_array4.gen.log; exit 1; }

$(BUILD)/gds/aps_sample.gds: layout/aps_sample.tcl layout/common.tcl
	@mkdir -p $(BUILD)/log
	$(MAGIC) layout/aps_sample.tcl > $(BUILD)/log/aps_sample.gen.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/aps_sample.gen.log; exit 1; }

$(BUILD)/gds/aps_column.gds: layout/aps_column.tcl layout/common.tcl $(BUILD)/gds/aps_sample.gds
	@mkdir -p $(BUILD)/log
	$(MAGIC) layout/aps_column.tcl > $(BUILD)/log/aps_column.gen.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/aps_column.gen.log; exit 1; }

$(BUILD)/gds/aps_core4.gds: layout/aps_core4.tcl layout/common.tcl $(BUILD)/gds/aps_array4.gds \
    $(BUILD)/gds/aps_column.gds
	@mkdir -p $(BUILD)/log
	$(MAGIC) layout/aps_core4.tcl > $(BUILD)/log/aps_core4.gen.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/aps_core4.gen.log; exit 1; }

# Layout netlists for the build report; sign-off extracts its own
$(BUILD)/ext/%.spice: $(BUILD)/gds/%.gds layout/extract.tcl
	@mkdir -p $(BUILD)/log
	APS_CELL=$* $(MAGIC) layout/extract.tcl > $(BUILD)/log/$*.ext.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/$*.ext.log; exit 1; }

report: layouts netlists
	$(TCLSH) tool/buildreport.tcl $(CELLS)

# Sign-off's extraction with parasitics, the netlist that is characterised
extracted: build/extracted/aps_pixel.spice

build/extracted/aps_pixel.spice: $(GDS) $(SIGNED:%=netlist/%.spice)
	signoff extract signoff/aps.toml $(SIGNED)

# Written by the rule above with the other cells
build/extracted/aps_column.spice build/extracted/aps_core4.spice: build/extracted/aps_pixel.spice
	@test -f $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Core folder with the extracted column in place of its schematic
build/extcolumn/aps_core4.spice: build/extracted/aps_column.spice $(wildcard netlist/*.spice)
	rm -rf build/extcolumn.part
	mkdir -p build/extcolumn.part
	cp netlist/*.spice build/extcolumn.part/
	{ echo "* Copy of build/extracted/aps_column.spice (signoff extract signoff/aps.toml aps_column)"; \
	  cat build/extracted/aps_column.spice; } > build/extcolumn.part/aps_column.spice
	rm -rf build/extcolumn
	mv build/extcolumn.part build/extcolumn

# Photodiode node capacitance at 2.4 V against the hand calculation
pdcap: build/pdcap.txt
	@grep '^pd_cap_' build/pdcap.txt

build/pdcap.txt: build/extracted/aps_pixel.spice tool/pdcap.tcl tool/ngspice.tcl tool/spice.tcl
	$(TCLSH) tool/pdcap.tcl build/extracted/aps_pixel.spice > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

# Committed figures made by the tool: one reset and two frames at tt, and
# the readout noise densities at ss_hot, the corner of most readout noise
plots: build/extracted/aps_pixel.spice
	$(TCLSH) bin/aropixelsizer resetnoise --corner tt --plot doc/reset_noise_tt.png
	$(TCLSH) bin/aropixelsizer frames --corner tt --plot doc/frames_tt.png
	$(TCLSH) bin/aropixelsizer readout --corner ss_hot --plot doc/readout_noise_ss_hot.png

# Committed pictures of the built cells in the kit's KLayout colours, each
# made by
#   $PYTHON_EXE layout/picture.py build/gds/CELL.gds CELL doc/layout_CELL.png
# A cell more than twice as tall as wide is drawn turned by 90 degrees.
pictures: $(PICTURE_CELLS:%=doc/layout_%.png)

doc/layout_%.png: $(BUILD)/gds/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $* $@

# Committed report of the column sizing, about 9 minutes on one core
sizing:
	{ echo "# Generated by make sizing (tclsh bin/aropixelsizer size), not edited by hand."; \
	  $(TCLSH) bin/aropixelsizer size; } > doc/sizing.txt.part
	mv doc/sizing.txt.part doc/sizing.txt

# Committed report of the column benches at the eight crossings on the
# schematic, four tool runs at a time
crossings:
	$(TCLSH) bench/study/crossings.tcl

# Committed records of the three reset-length attempts on the reset-noise
# ratio, each what the tool printed at tt on the schematic pixel
RESET_LENGTHS := 0.5 1 4

attempts:
	@mkdir -p doc/attempts
	@for length in $(RESET_LENGTHS); do \
	    record=doc/attempts/reset_length_$${length}um.txt; \
	    command="tclsh bin/aropixelsizer resetnoise --corner tt --netlist netlist/aps_pixel.spice --reset-length $$length"; \
	    echo "$$command"; \
	    { echo "# Generated by make attempts ($$command), not edited by hand."; \
	      $(TCLSH) bin/aropixelsizer resetnoise --corner tt --netlist netlist/aps_pixel.spice \
	          --reset-length $$length; } > $$record.part || { cat $$record.part; exit 1; }; \
	    mv $$record.part $$record; \
	done

# ---- test ------------------------------------------------------------------

# Two jobs at a time, the longest first, so that a machine of two cores
# stays busy; each step's output is printed whole when it ends
test:
	@$(MAKE) --no-print-directory -k -j2 --output-sync=target \
	    lag-accuracy-extracted unit layoutcheck lag-accuracy settling pedestal signoff

# Each step prints its own time
unit: all
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
	echo "time unit: $$(( $$(date +%s) - start )) s"; exit $$status

# Closed p-tap and metal1 rings round the long-gate diffusions of aps_column,
# the column bias device M4, and of aps_core4, the four columns and MB; in
# aps_core4 also the pitch of the pixels and the columns
layoutcheck: $(BUILD)/gds/aps_column.gds $(BUILD)/gds/aps_core4.gds
	@start=$$(date +%s); status=0; \
	for cell in aps_column aps_core4; do \
	    echo "layout check of $$cell"; \
	    PYTHON_EXE=$(PYTHON) $(TCLSH) bin/aropixelsizer layoutcheck \
	        --gds $(BUILD)/gds/$$cell.gds --cell $$cell || status=1; \
	done; \
	echo "time layoutcheck: $$(( $$(date +%s) - start )) s"; exit $$status

# Lag pair of the lag bench against a rerun at reltol 1e-7 and half the
# step, on the schematic of aps_core4 at every corner
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

lag-accuracy:
	@start=$$(date +%s); status=0; \
	for corner in $(CORNERS); do \
	    echo "lag accuracy at $$corner"; \
	    $(TCLSH) bin/aropixelsizer lagaccuracy --corner $$corner || status=1; \
	done; \
	echo "time lag-accuracy: $$(( $$(date +%s) - start )) s"; exit $$status

# The same on the extracted aps_core4 at ff_hot, about ten minutes
lag-accuracy-extracted: build/extracted/aps_core4.spice
	@start=$$(date +%s); \
	echo "lag accuracy at ff_hot on the extracted aps_core4"; \
	$(TCLSH) bin/aropixelsizer lagaccuracy --corner ff_hot \
	    --netlist build/extracted/aps_core4.spice; status=$$?; \
	echo "time lag-accuracy-extracted: $$(( $$(date +%s) - start )) s"; exit $$status

# Signal sample after a dark-to-floor step and the reverse, and reset sample
# after a 0.2 V step between reset levels both ways, each against a window
# ten times longer, nominal and with the storage capacitance raised by 15%,
# on the schematic of aps_core4 at every corner; then nominal at ff_hot
# with the extracted column, and at ss_hot with high passives, the crossing
# where its slew hand check once failed; last the capacitance that the
# extraction adds to OUTS against an .ac run of both columns at tt
settling: build/extcolumn/aps_core4.spice
	@start=$$(date +%s); status=0; \
	for corner in $(CORNERS); do \
	    echo "sample settling at $$corner"; \
	    $(TCLSH) bin/aropixelsizer settling --corner $$corner || status=1; \
	done; \
	echo "sample settling at ff_hot with the extracted column"; \
	$(TCLSH) bin/aropixelsizer settling --corner ff_hot \
	    --netlist build/extcolumn/aps_core4.spice --allowance 0 || status=1; \
	echo "sample settling at ss_hot with high passives and the extracted column"; \
	$(TCLSH) bin/aropixelsizer settling --corner ss_hot --passives high \
	    --netlist build/extcolumn/aps_core4.spice --allowance 0 || status=1; \
	echo "added capacitance of the extracted column at tt"; \
	$(TCLSH) bin/aropixelsizer columncap || status=1; \
	echo "time settling: $$(( $$(date +%s) - start )) s"; exit $$status

# Pedestal of both sample branches of the extracted aps_column against a
# quarter of the lone-switch estimate, at every corner. A miss fails the
# step unless signoff/pending lists it as own:method:pedestal_check, as an
# unmet row of the specification stands there.
pedestal: build/extracted/aps_column.spice
	@start=$$(date +%s); status=0; \
	for corner in $(CORNERS); do \
	    echo "sample pedestal at $$corner"; \
	    $(TCLSH) bin/aropixelsizer pedestal --corner $$corner || status=1; \
	done; \
	if [ $$status -ne 0 ] && grep -q '^own:method:pedestal_check ' signoff/pending; then \
	    echo "pedestal check missed; listed in signoff/pending as own:method:pedestal_check"; \
	    status=0; \
	fi; \
	echo "time pedestal: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run signoff/aps.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# ---- developer -------------------------------------------------------------

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
