# ------------------------------------------------------------------------------
# Makefile : builds the layouts and netlists, signs off, runs the tests
# ------------------------------------------------------------------------------

SHELL        := /bin/bash
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold sky130A)
endif
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC        := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD        := build
LEAF_BUILD   := $(BUILD)/leaves
TILE_BUILD   := $(BUILD)/tilers
SIGNOFF_CFG  := signoff/integrator.toml

# Python of the loop scripts and the benches' post scripts: a venv under
# build/ from the pinned requirements.txt, first on the PATH of every recipe
VENV         := $(BUILD)/venv
export PATH  := $(abspath $(VENV))/bin:$(PATH)

OTA_LEAVES   := nfet_first_unit nfet_first_dummy nfet_cross_unit nfet_cross_dummy nfet_out_unit \
                nfet_out_dummy pfet_first_unit pfet_first_dummy pfet_cross_unit pfet_cross_dummy \
                pfet_out_unit pfet_out_dummy
DAC_LEAVES   := nfet_short_unit nfet_short_dummy pfet_short_unit pfet_short_dummy
LEAVES       := nfet_finger pfet_finger nfet_dnw_finger tap nfet_short pfet_short \
                res_tap_segment res_sense_segment mim_tile ring_p_edge ring_p_corner ring_n_edge \
                ring_n_corner nfet_unit nfet_unit_dummy pfet_unit pfet_unit_dummy res_tap_unit \
                res_tap_dummy res_sense_unit res_sense_dummy mim_tile_dummy mim_tile_ring $(OTA_LEAVES) $(DAC_LEAVES)
LEAF_LIB     := $(wildcard leaves/lib/*.tcl)

# OTA: core pairs, p side device a and n side device b; bias and CMFB
OTA_INSTANCES := ota_main_n:pair:nfet_dnw_first:centroid:2 \
                ota_main_p:pair:pfet_first:centroid:2 \
                ota_diode_n:pair:nfet_dnw_first:interdigitated:1 \
                ota_diode_p:pair:pfet_first:interdigitated:1 \
                ota_cross_n:pair:nfet_dnw_cross:interdigitated:1 \
                ota_cross_p:pair:pfet_cross:interdigitated:1 \
                ota_second_n:pair:nfet_dnw_out:interdigitated:1 \
                ota_second_p:pair:pfet_out:interdigitated:1 \
                ota_ff_n:pair:nfet_dnw_out:centroid:2 \
                ota_ff_p:pair:pfet_out:centroid:2 \
                ota_replica:pair:pfet:interdigitated:1 \
                ota_clamp_p:pair:nfet_dnw_first:interdigitated:1 \
                ota_clamp_n:pair:nfet_dnw:interdigitated:1 \
                ota_ref:mirror:nfet_dnw:1/5/2:1 \
                ota_cmfb_tail:mirror:pfet_first:4/1:1 \
                ota_cmfb_pair:pair:pfet_first:centroid:2 \
                ota_cmfb_load:mirror:nfet_dnw:1/1:1 \
                ota_c1:mim_array:2:capacitor

# DAC drivers: one pair for each tap, the p side device a and the n side b
DAC_INSTANCES := dac_n:pair:nfet_short:interdigitated:1 \
                dac_p:pair:pfet_short:interdigitated:1

# Tiler instances: name, tiler, then the tiler's arguments before the name
INSTANCES    := ring_p_min:guard_ring:p:1:1 \
                ring_n_min:guard_ring:n:2:2 \
                ring_n_tall:guard_ring:n:2:24 \
                ring_p_large:guard_ring:p:80:60 \
                pair_n_id:pair:nfet:interdigitated:3 \
                pair_p_cc:pair:pfet:centroid:4 \
                pair_dnw_cc:pair:nfet_dnw:centroid:4 \
                mirror_n_124:mirror:nfet:1/2/4:2 \
                mirror_n_11:mirror:nfet:1/1:2 \
                mirror_p_11:mirror:pfet:1/1:2 \
                res_dac:resistor_array:dac:tap:6 \
                res_sense:resistor_array:pair:sense:2:series \
                mim_cap1:mim_array:30 \
                mim_small:mim_array:4 \
                $(OTA_INSTANCES) \
                $(DAC_INSTANCES)

INSTANCE_NAMES := $(foreach entry,$(INSTANCES),$(word 1,$(subst :, ,$(entry))))
TILER_LIB    := $(wildcard tilers/lib/*.tcl)
TILER_LEAVES := $(addprefix $(LEAF_BUILD)/,$(addsuffix .mag,ring_p_edge ring_p_corner ring_n_edge \
                ring_n_corner nfet_unit nfet_unit_dummy pfet_unit pfet_unit_dummy res_tap_unit res_tap_dummy \
                res_sense_unit res_sense_dummy mim_tile mim_tile_dummy mim_tile_ring $(OTA_LEAVES) $(DAC_LEAVES)))

BLOCK_BUILD  := $(BUILD)/blocks
OTA_PARTS    := $(foreach entry,$(OTA_INSTANCES),$(TILE_BUILD)/$(word 1,$(subst :, ,$(entry))).spice) \
                $(TILE_BUILD)/res_sense.spice
INTEGRATOR_PARTS := $(addprefix $(TILE_BUILD)/,$(addsuffix .spice,mim_cap1 res_dac dac_n dac_p))

.PHONY: all build venv leaves tilers blocks views datasheet picture signoff test study passives arrays ota noise model modulator \
        modulator-full modulator-levels modulator-overload crossings study-lvt view-corners FORCE \
        $(LEAVES) \
        $(INSTANCE_NAMES)

all: build signoff

build: leaves tilers blocks views

# ------------------------------------------------------------------------------
# Python venv
# ------------------------------------------------------------------------------
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
leaves: $(LEAVES)

$(LEAVES): %: $(LEAF_BUILD)/%.mag

$(LEAF_BUILD)/%.mag: leaves/%.tcl $(LEAF_LIB)
	@mkdir -p $(LEAF_BUILD)
	LEAF=$* LEAF_DIR=$(LEAF_BUILD) $(MAGIC) leaves/lib/build.tcl </dev/null >$(LEAF_BUILD)/$*.build.log 2>&1 \
	    || { cat $(LEAF_BUILD)/$*.build.log; exit 1; }

# ------------------------------------------------------------------------------
# Tiler instances
# ------------------------------------------------------------------------------
tilers: $(INSTANCE_NAMES)

$(INSTANCE_NAMES): %: $(TILE_BUILD)/%.mag

# words of an instance entry; a ratio is written 1/2/4 and passed as 1:2:4
entry       = $(subst :, ,$(filter $(1):%,$(INSTANCES)))
tiler_of    = $(word 2,$(call entry,$(1)))
tiler_args  = $(subst /,:,$(wordlist 3,$(words $(call entry,$(1))),$(call entry,$(1))))

# an instance is tiled again when its entry above changes
.PRECIOUS: $(TILE_BUILD)/%.args
$(TILE_BUILD)/%.args: FORCE
	@mkdir -p $(TILE_BUILD)
	@echo '$(call entry,$*)' | cmp -s - $@ || echo '$(call entry,$*)' >$@

.SECONDEXPANSION:
$(TILE_BUILD)/%.mag: tilers/$$(call tiler_of,$$*).tcl $(TILE_BUILD)/%.args $(TILER_LIB) $(LEAF_LIB) $(TILER_LEAVES)
	@mkdir -p $(TILE_BUILD)
	TILER=$(call tiler_of,$*) TILER_ARGS="$(strip $(call tiler_args,$*)) $* $(TILE_BUILD) $(LEAF_BUILD)" \
	    $(MAGIC) tilers/lib/run.tcl </dev/null >$(TILE_BUILD)/$*.build.log 2>&1 \
	    || { cat $(TILE_BUILD)/$*.build.log; exit 1; }

# ------------------------------------------------------------------------------
# Block schematics: the top subcircuit with every tiler subcircuit it uses
# ------------------------------------------------------------------------------
blocks: $(BLOCK_BUILD)/ota.spice $(BLOCK_BUILD)/ota.mag $(BLOCK_BUILD)/integrator.spice \
        $(BLOCK_BUILD)/integrator.mag

$(BLOCK_BUILD)/ota.spice: blocks/ota/ota.spice $(OTA_PARTS)
	@mkdir -p $(BLOCK_BUILD)
	{ echo "* ota.spice : written by make from blocks/ota/ota.spice and the tiler subcircuits"; \
	  cat $(OTA_PARTS) blocks/ota/ota.spice; } >$@

$(OTA_PARTS) $(INTEGRATOR_PARTS): $(TILE_BUILD)/%.spice: $(TILE_BUILD)/%.mag

# integrator layout: the OTA, cap1, the resistor array and the drivers
$(BLOCK_BUILD)/integrator.mag: blocks/integrator/integrator.tcl blocks/lib/route.tcl $(BLOCK_BUILD)/integrator.spice \
                              $(BLOCK_BUILD)/ota.mag
	@mkdir -p $(BLOCK_BUILD)
	INTEGRATOR_SCHEMATIC=blocks/integrator/integrator.spice BLOCK_DIR=$(BLOCK_BUILD) TILE_DIR=$(TILE_BUILD) \
	    LEAF_DIR=$(LEAF_BUILD) $(MAGIC) blocks/integrator/integrator.tcl </dev/null \
	    >$(BLOCK_BUILD)/integrator.build.log 2>&1 || { cat $(BLOCK_BUILD)/integrator.build.log; exit 1; }
	@grep '^integrator:' $(BLOCK_BUILD)/integrator.build.log

$(BLOCK_BUILD)/integrator.spice: blocks/integrator/integrator.spice $(BLOCK_BUILD)/ota.spice $(INTEGRATOR_PARTS)
	@mkdir -p $(BLOCK_BUILD)
	{ echo "* integrator.spice : written by make from blocks/integrator/integrator.spice, the OTA and the tiler subcircuits"; \
	  cat $(BLOCK_BUILD)/ota.spice $(INTEGRATOR_PARTS) blocks/integrator/integrator.spice; } >$@

# ------------------------------------------------------------------------------
# Hand-over views: the LEF abstract, which signoff holds to views/integrator.lef
# (copy it there after a change of the layout), and the compiled Verilog-A model
# ------------------------------------------------------------------------------
VIEW_BUILD := $(BUILD)/views

views: $(VIEW_BUILD)/integrator.lef $(VIEW_BUILD)/integrator.osdi

# Verilog-A model, which every simulation of the sign-off loads
$(VIEW_BUILD)/integrator.osdi: views/integrator.va
	@mkdir -p $(VIEW_BUILD)
	openvaf views/integrator.va -o $@ >$(VIEW_BUILD)/openvaf.log 2>&1 || { cat $(VIEW_BUILD)/openvaf.log; exit 1; }

$(VIEW_BUILD)/integrator.lef: views/lef.tcl $(BLOCK_BUILD)/integrator.mag
	@mkdir -p $(VIEW_BUILD)
	LEAF_DIR=$(LEAF_BUILD) TILE_DIR=$(TILE_BUILD) BLOCK_DIR=$(BLOCK_BUILD) LEF=$@ $(MAGIC) views/lef.tcl </dev/null \
	    >$(VIEW_BUILD)/lef.log 2>&1 || { cat $(VIEW_BUILD)/lef.log; exit 1; }

# corner table of the Verilog-A model from the extracted OTA and passives at
# the five corners (outside CI; commit views/integrator_corners.txt after it)
VIEW_CORNERS := tt,ss_rchigh,ff_rclow,ss_rclow,ff_rchigh
view-corners: build
	@mkdir -p $(VIEW_BUILD)
	signoff sim $(SIGNOFF_CFG) ota_ac ota_op view_passives --corner $(VIEW_CORNERS) -j 5 \
	    --out $(VIEW_BUILD)/corners >$(VIEW_BUILD)/corners.txt 2>&1 || { cat $(VIEW_BUILD)/corners.txt; exit 1; }
	tclsh benches/view/corners.tcl $(VIEW_BUILD)/corners.txt \
	    "signoff sim signoff/integrator.toml ota_ac ota_op view_passives --corner $(VIEW_CORNERS), at $(COMMIT)" \
	    >$(VIEW_BUILD)/integrator_corners.txt
	cp $(VIEW_BUILD)/integrator_corners.txt views/integrator_corners.txt

# layout picture of the datasheet from the GDS that the sign-off run writes
picture:
	klayout -b -r views/picture.rb -rd gds=$(BUILD)/extracted/integrator.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/figures/integrator_layout.png

# datasheet table from the last sign-off run (make signoff)
datasheet:
	tclsh views/spec_table.tcl build/signoff/integrator/spec/values.csv doc/datasheet.md \
	    "signoff run signoff/integrator.toml at commit $(COMMIT), extracted netlists" \
	    signoff/integrator.limits.toml signoff/integrator.toml

# OTA layout: the tiler instances of the schematic, placed and routed
$(BLOCK_BUILD)/ota.mag: blocks/ota/ota.tcl blocks/lib/route.tcl blocks/ota/ota.spice $(OTA_PARTS) $(LEAF_LIB) \
                       $(TILER_LIB)
	@mkdir -p $(BLOCK_BUILD)
	OTA_SCHEMATIC=blocks/ota/ota.spice TILE_DIR=$(TILE_BUILD) LEAF_DIR=$(LEAF_BUILD) BLOCK_DIR=$(BLOCK_BUILD) \
	    $(MAGIC) blocks/ota/ota.tcl </dev/null >$(BLOCK_BUILD)/ota.build.log 2>&1 \
	    || { cat $(BLOCK_BUILD)/ota.build.log; exit 1; }
	@grep '^ota:' $(BLOCK_BUILD)/ota.build.log

# ------------------------------------------------------------------------------
# Device study
# ------------------------------------------------------------------------------
study:
	bash benches/devices/run.sh $(BUILD)/study
	tclsh benches/devices/tables.tcl $(BUILD)/study

# low-threshold devices at the crossings (doc/devices.md section 11)
study-lvt:
	tclsh benches/devices/lvt.tcl run $(BUILD)/study_lvt

# ------------------------------------------------------------------------------
# Resistor segment, MiM tile and DAC driver figures
# ------------------------------------------------------------------------------
passives: leaves
	bash benches/passives/run.sh $(BUILD)/passives

# ------------------------------------------------------------------------------
# Extracted resistor chains against the unit segment
# ------------------------------------------------------------------------------
arrays: build
	bash benches/arrays/run.sh $(BUILD)/arrays

# ------------------------------------------------------------------------------
# OTA on its schematic: benches at five corners, sweep, quarter-W copy, count
# ------------------------------------------------------------------------------
ota: build
	signoff sim $(SIGNOFF_CFG) ota_ac --schematic
	signoff sim $(SIGNOFF_CFG) ota_op --schematic
	signoff sim $(SIGNOFF_CFG) ota_noise --schematic
	bash benches/ota_sweep/run.sh $(BUILD)/ota_sweep
	tclsh benches/ota_sweep/instances.tcl $(BLOCK_BUILD)/ota.spice ota 24 90

# ------------------------------------------------------------------------------
# Integrator noise: five corners, static case with trrandom and with trnoise
# ------------------------------------------------------------------------------
noise: build venv
	signoff sim $(SIGNOFF_CFG) noise
	signoff sim $(SIGNOFF_CFG) noise_static --corner tt
	signoff sim $(SIGNOFF_CFG) noise_static_trnoise --corner tt

# ------------------------------------------------------------------------------
# Loop synthesis: the table against the reference and the bench constants
# ------------------------------------------------------------------------------
model: venv
	python3 model/loop.py --constants benches/modulator/loop_constants.inc

# ------------------------------------------------------------------------------
# Modulator bench on the schematic at tt: no source, the extracted integrator's
# density, and the same with a 6.25 ns maximum step
# ------------------------------------------------------------------------------
modulator: build venv
	signoff sim $(SIGNOFF_CFG) modulator_quiet --schematic --corner tt
	signoff sim $(SIGNOFF_CFG) modulator_density --schematic --corner tt
	signoff sim $(SIGNOFF_CFG) modulator_density_fine --schematic --corner tt

# ------------------------------------------------------------------------------
# Modulator on the extracted integrator, outside CI
# ------------------------------------------------------------------------------
# modulator-full: the full form twice at tt and once at ss_rchigh, side by
# side, against the short form at both corners, and the spectrum picture.
# modulator-levels: the short form from -80 dBFS to 0 dBFS at tt beside the
# Python loop fed with the same draws, and the level picture.
empty          :=
space          := $(empty) $(empty)
comma          := ,
MODULATOR_RUNS := $(BUILD)/runs/modulator
COMMIT         := $(shell git rev-parse --short HEAD)
LEVELS         := -80 -70 -60 -50 -40 -30 -20 -10 -6.02 -3 -1 0
FULL_RUNS      := full_tt_a:tt full_tt_b:tt full_ss_rchigh:ss_rchigh

modulator-full: build venv
	rm -rf $(MODULATOR_RUNS)/full_* $(MODULATOR_RUNS)/short
	mkdir -p $(MODULATOR_RUNS)
	status=0; \
	for run in $(FULL_RUNS); do \
	    signoff sim $(SIGNOFF_CFG) modulator_full --corner $${run#*:} -j 1 \
	        --out $(MODULATOR_RUNS)/$${run%:*} >$(MODULATOR_RUNS)/$${run%:*}.txt 2>&1 & \
	done; \
	signoff sim $(SIGNOFF_CFG) modulator_noise --corner tt,ss_rchigh -j 2 \
	    --out $(MODULATOR_RUNS)/short >$(MODULATOR_RUNS)/short.txt 2>&1 || status=1; \
	for run in $(FULL_RUNS); do wait -n || status=1; done; \
	exit $$status
	for run in $(FULL_RUNS); do \
	    tclsh benches/modulator/forms.tcl $(MODULATOR_RUNS)/short/spec/modulator_noise/$${run#*:} \
	        $(MODULATOR_RUNS)/$${run%:*}/spec/modulator_full/$${run#*:} || exit 1; \
	done
	sed '1a # run = make modulator-full, run full_tt_a (signoff sim modulator_full --corner tt), extracted, commit $(COMMIT)' \
	    $(MODULATOR_RUNS)/full_tt_a/spec/modulator_full/tt/spectrum.txt >doc/figures/spectrum_full_tt.txt
	tclsh doc/figures/plot.tcl spectrum doc/figures/spectrum_full_tt.txt doc/figures/spectrum_full_tt.svg

modulator-levels: build venv
	rm -rf $(MODULATOR_RUNS)/levels
	signoff sim $(SIGNOFF_CFG) modulator_level --corner tt --at level=$(subst $(space),$(comma),$(LEVELS)) \
	    -j 4 --out $(MODULATOR_RUNS)/levels
	# the model's figure beside each run, not a bound: at high levels one
	# record's quantisation noise scatters by several dB
	for folder in $(MODULATOR_RUNS)/levels/spec/modulator_level/tt_level_*; do \
	    level=$$(awk '$$1 == "level_dbfs" { print $$3 }' $$folder/command.log); \
	    python3 benches/modulator/compare.py --run $$folder --points 8192 --bin 11 --corner tt \
	        --level $$level --draws --tolerance 100 >$$folder/compare.txt || exit 1; \
	done
	tclsh benches/modulator/levels.tcl doc/figures/sndr_level_tt.txt \
	    "make modulator-levels (signoff sim modulator_level --corner tt --at level=...), extracted, commit $(COMMIT)" \
	    $(MODULATOR_RUNS)/levels/spec/modulator_level/tt_level_*
	tclsh doc/figures/plot.tcl level doc/figures/sndr_level_tt.txt doc/figures/sndr_level_tt.svg

modulator-overload: build venv
	signoff sim $(SIGNOFF_CFG) modulator_overload --corner tt --out $(MODULATOR_RUNS)/overload

# ------------------------------------------------------------------------------
# Crossings of temperature and supply on the extracted netlists, outside CI
# ------------------------------------------------------------------------------
# Each entry is name:corner:temperature:supply, and tt_27c_1v2 is the
# reference. The cold crossings take the high passives and the hot ones the
# low, because res_xhigh_po keeps its value over temperature in ngspice 45.
# signoff sim exits 1 when a row misses, which is a result here, so only the
# reader decides whether the target fails.
CROSSING_RUNS    := $(BUILD)/runs/crossings
CROSSING_BENCHES := ota_ac ota_op integ cm_loop startup
CROSSINGS        := tt_27c_1v2:tt:27:1.2 \
                    ss_m40c_1v14:ss_rchigh:-40:1.14 ss_m40c_1v26:ss_rchigh:-40:1.26 \
                    ff_85c_1v14:ff_rclow:85:1.14 ff_85c_1v26:ff_rclow:85:1.26 \
                    tt_m40c_1v2:tt:-40:1.2 tt_85c_1v2:tt:85:1.2 \
                    ss_m40c_1v2:ss_rchigh:-40:1.2 ff_85c_1v2:ff_rclow:85:1.2 \
                    ss_rclow_m40c_1v2:ss_rclow:-40:1.2 ff_rchigh_85c_1v2:ff_rchigh:85:1.2

crossings: build
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	for entry in $(CROSSINGS); do \
	    IFS=: read -r name corner temp vdd <<<"$$entry"; \
	    signoff sim $(SIGNOFF_CFG) $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp --at vdd=$$vdd \
	        --samples 0 -j 2 --out $(CROSSING_RUNS)/$$name >$(CROSSING_RUNS)/$$name.txt 2>&1 \
	        || echo "$$name: signoff sim exit $$?, see $(CROSSING_RUNS)/$$name.txt"; \
	done
	tclsh checks/crossings.tcl $(CROSSING_RUNS) $(foreach entry,$(CROSSINGS),$(firstword $(subst :, ,$(entry)))) \
	    >$(CROSSING_RUNS)/tables.md
	grep -A 1000 '^Misses' $(CROSSING_RUNS)/tables.md

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
signoff: build venv
	signoff run $(SIGNOFF_CFG)

test: build venv
	bash tests/run.sh
	@echo "# open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
