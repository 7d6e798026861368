# ----------------------------------------------------------------------------
# Makefile  build, report and sign-off of aropixelsizer
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
BUILD    ?= build
APS_BUILD = $(BUILD)

export PDK_ROOT PDK APS_BUILD

CELLS    := aps_pixel aps_array4
GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACT  := $(CELLS:%=$(BUILD)/ext/%.spice)

.PHONY: all layouts netlists report extracted pdcap plots test unit lag-accuracy signoff lock clean

# ---- build ------------------------------------------------------------------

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

# Layout netlists for the build report; sign-off extracts its own
$(BUILD)/ext/%.spice: $(BUILD)/gds/%.gds layout/extract.tcl
	@mkdir -p $(BUILD)/log
	APS_CELL=$* $(MAGIC) layout/extract.tcl > $(BUILD)/log/$*.ext.log 2>&1 \
	    || { tail -n 5 $(BUILD)/log/$*.ext.log; exit 1; }

report: layouts netlists
	$(TCLSH) tool/buildreport.tcl $(CELLS)

# Sign-off's extraction with parasitics, the netlist that is characterised
extracted: build/extracted/aps_pixel.spice

build/extracted/aps_pixel.spice: $(GDS) netlist/aps_pixel.spice netlist/aps_array4.spice
	signoff extract signoff/aps.toml $(CELLS)

# Photodiode node capacitance at 2.4 V against the hand calculation
pdcap: build/pdcap.txt
	@grep '^pd_cap_' build/pdcap.txt

build/pdcap.txt: build/extracted/aps_pixel.spice tool/pdcap.tcl tool/ngspice.tcl tool/spice.tcl
	$(TCLSH) tool/pdcap.tcl build/extracted/aps_pixel.spice > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

# Committed figures of one reset and of two frames at tt, made by the tool
plots: build/extracted/aps_pixel.spice
	$(TCLSH) bin/aropixelsizer resetnoise --corner tt --plot doc/reset_noise_tt.png
	$(TCLSH) bin/aropixelsizer frames --corner tt --plot doc/frames_tt.png

# ---- test -------------------------------------------------------------------

test: unit lag-accuracy signoff

# Each step prints its own time
unit: all
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
	echo "time unit: $$(( $$(date +%s) - start )) s"; exit $$status

# Lag pair of the lag bench against a rerun at reltol 1e-7 and half the
# step, on the schematic of aps_core4 at every corner
LAG_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

lag-accuracy:
	@start=$$(date +%s); status=0; \
	for corner in $(LAG_CORNERS); do \
	    echo "lag accuracy at $$corner"; \
	    $(TCLSH) bin/aropixelsizer lagaccuracy --corner $$corner || status=1; \
	done; \
	echo "time lag-accuracy: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run signoff/aps.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# ---- developer ------------------------------------------------------------------

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
