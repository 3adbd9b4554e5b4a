# magpie-bridge build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist layout views demo test check clean offset-spread input-bias-spread swing-spread ota-spread loop-spread crossings noise-share model-records trim datasheet-runs gain-code-model slow-ramp-long comparator-spread excitation-recovery integration-runs pins-spread

all: netlist layout

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, and runs started together can lose their netlist
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Magic writes its unit cells beside the GDS, and a stale top cell would be read back
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/ota_stage1.gds

build/layout/ota_stage1.gds: layout/ota_stage1.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota_stage1.tcl >magic.log 2>&1
	@grep '^drc:\|^size:' build/layout/magic.log
	@test -s $@

# the picture beside the script, redrawn by hand after a layout change
layout/ota_stage1.png: build/layout/ota_stage1.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# ota_stage1 from its GDS, flat, wire capacitance only. Magic warns once for each of the
# 30 dummies, whose every terminal is on a supply (build/extract/extract_feedback.txt).
build/extract/ota_stage1.spice: build/layout/ota_stage1.gds layout/extract.tcl build/netlist/ota_stage1.spice
	rm -rf build/extract && mkdir -p build/extract
	cd build/extract && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl >magic.log 2>&1
	@grep '^port indices:\|^extract warnings:' build/extract/magic.log
	@test -s $@ || { echo "no $@, see build/extract/magic.log"; exit 1; }
	$(PYTHON) tools/views.py ports build/netlist/ota_stage1.spice $@ || { rm -f $@; exit 1; }

# one-file macro netlists, the corner include files and the .spiceinit of the run folder
VIEW_CONFIGS := signoff/magpie.limits.toml signoff/magpie.toml

views: netlist build/extract/ota_stage1.spice
	rm -rf build/views
	$(PYTHON) tools/views.py build --netlists build/netlist --extracted build/extract/ota_stage1.spice \
	  --pdk $(PDK_ROOT)/$(PDK) --out build/views $(VIEW_CONFIGS)
	cp doc/example.sp build/views/example.sp

# the example deck on the extracted view at tt, timed, and its outputs in build/demo/demo.png
demo: views
	rm -rf build/demo && mkdir -p build/demo
	@start=$$(date +%s); \
	( cd build/views && ngspice -b example.sp ) >build/demo/example.log 2>&1 \
	  || { cat build/demo/example.log; echo "demo: ngspice failed"; exit 1; }; \
	echo "demo: example deck at tt in $$(( $$(date +%s) - start )) s, log in build/demo/example.log"
	@grep -E '^gain = [0-9.eE+-]+$$' build/demo/example.log || { echo "demo: no gain in build/demo/example.log"; exit 1; }
	@if $(PYTHON) -c 'import matplotlib' 2>/dev/null; then \
	  $(PYTHON) doc/plots.py example build/views "make demo" build/demo/demo.png build/views/magpie_ccia_extracted.spice \
	    && echo "demo: outputs in build/demo/demo.png"; \
	else \
	  echo "demo: matplotlib is not installed, so build/demo/demo.png is not drawn (python3 -m pip install matplotlib)"; \
	fi

test: netlist
	$(PYTHON) -m pytest -q tests

# 200 seeds of the offset bench and the split of the eight locked seeds, at tt, outside CI
offset-spread: netlist layout
	signoff sim signoff/magpie.toml offset --corner tt --samples 200 -j $(JOBS) --out build/offset_spread
	signoff sim records/diagnostics.toml split --schematic --corner tt --samples 8 -j $(JOBS) --out build/offset_split
	$(PYTHON) records/offset_spread.py build/offset_spread build/offset_split "make offset-spread" records/offset_spread.md

# 200 seeds of the virtual-ground benches of input_bias at tt, outside CI
input-bias-spread: netlist layout
	signoff sim signoff/magpie.toml vg_op slow_ramp --corner tt --samples 200 -j $(JOBS) --out build/input_bias_spread
	$(PYTHON) records/spread.py input_bias build/input_bias_spread "make input-bias-spread" records/input_bias_spread.md

# 200 seeds of the ground comparator's trip points at tt and at ss_cold, outside CI
comparator-spread: netlist
	signoff sim signoff/magpie.toml ground_comparator --corner tt --samples 200 -j $(JOBS) --out build/comparator_spread
	$(PYTHON) records/spread.py ground_comparator build/comparator_spread "make comparator-spread" records/ground_comparator_spread.md
	signoff sim signoff/magpie.toml ground_comparator --corner ss_cold --samples 200 -j $(JOBS) --out build/comparator_spread_cold
	$(PYTHON) records/spread.py ground_comparator_cold build/comparator_spread_cold "make comparator-spread" records/ground_comparator_spread_cold.md

# the excitation switched on late, and off and on again, at tt and ss_cold, then the same
# events through the pins alone at tt with a late clock and supply ripple, outside CI
EVENT_CORNERS := tt ss_cold

excitation-recovery: netlist layout
	signoff sim records/diagnostics.toml excitation_recovery --samples 0 -j $(JOBS) \
	  --corner $(subst $(space),$(comma),$(EVENT_CORNERS)) --out build/excitation_recovery
	signoff sim records/diagnostics.toml events_pins --samples 0 --corner tt --out build/events_pins
	$(PYTHON) records/events.py build/excitation_recovery,build/events_pins "make excitation-recovery" records/events.md $(EVENT_CORNERS)

# the slow_ramp bench with a 100 ms supply ramp at every corner, no mismatch, outside CI
RAMP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot ff_hot_lowv

slow-ramp-long: netlist
	signoff sim signoff/magpie.toml slow_ramp --at ramp=100m --samples 0 -j $(JOBS) \
	  --corner $(subst $(space),$(comma),$(RAMP_CORNERS)) --out build/slow_ramp_long
	$(PYTHON) records/slow_ramp_long.py build/slow_ramp_long "make slow-ramp-long" records/slow_ramp_long.md $(RAMP_CORNERS)

# 200 seeds of the fullscale bench at tt, for the output swing with the chopped ripple, outside CI
swing-spread: netlist layout
	signoff sim signoff/magpie.toml fullscale --corner tt --samples 200 -j $(JOBS) --out build/swing_spread
	$(PYTHON) records/spread.py swing build/swing_spread "make swing-spread" records/swing_spread.md

# 200 seeds of the pins bench at tt: the state that a real power-up leaves, outside CI
pins-spread: netlist layout
	signoff sim signoff/magpie_excitation.toml pins --corner tt --samples 200 -j $(JOBS) --out build/pins_spread
	$(PYTHON) records/spread.py pins build/pins_spread "make pins-spread" records/pins_spread.md

# 200 seeds of the ota bench at tt and at ss_cold: stage-1 common mode and supply spread, outside CI
ota-spread: netlist layout
	signoff sim signoff/magpie.toml ota --corner tt --samples 200 -j $(JOBS) --out build/ota_spread
	$(PYTHON) records/spread.py ota build/ota_spread "make ota-spread" records/ota_spread.md
	signoff sim signoff/magpie.toml ota --corner ss_cold --samples 200 -j $(JOBS) --out build/ota_spread_cold
	$(PYTHON) records/spread.py ota_cold build/ota_spread_cold "make ota-spread" records/ota_spread_cold.md

# 200 seeds of the loop bench at tt: the three phase margins over mismatch, outside CI
loop-spread: netlist layout
	signoff sim signoff/magpie.toml loop --corner tt --samples 200 -j $(JOBS) --out build/loop_spread
	$(PYTHON) records/spread.py loop build/loop_spread "make loop-spread" records/loop_spread.md

# the model's parameter file from the model bench at three corners, then a 1 s spectrum and 500
# trim draws at tt, outside CI
model-records: netlist layout
	rm -rf build/model_run
	signoff sim signoff/magpie.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model_run
	$(PYTHON) records/model_records.py build/model_run "make model-records" records/model_records.md doc/model_spectrum.png \
	  model/magpie_ccia_params.svh $(JOBS)

# the trim bench on the eight locked seeds at tt, outside CI
trim: netlist layout
	signoff sim signoff/magpie.toml trim --corner tt --samples 8 -j $(JOBS) --out build/trim
	$(PYTHON) records/trim_record.py build/trim "make trim" records/trim.md

# the datasheet's runs at tt, outside CI: offset against the clock duty cycle and edges, gain
# against the bridge arms and the trim code, input resistance, noise spectrum and start-up,
# and the outputs of the 1 kohm bridge run in doc/demo.png
# MODEL_GAINS=FILE.csv (code,gain) adds the model's curve to doc/gain_code.png
datasheet-runs: netlist layout
	signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at duty=0.49,0.5,0.51 -j $(JOBS) --out build/datasheet/duty
	signoff sim records/diagnostics.toml offset_edges --corner tt --samples 8 -j $(JOBS) --out build/datasheet/edges
	signoff sim signoff/magpie.toml fullscale --corner tt --samples 0 --at rarm=350,1k,3k,10k -j $(JOBS) --out build/datasheet/rarm
	signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j $(JOBS) --out build/datasheet/single
	$(PYTHON) records/datasheet_runs.py build/datasheet $(JOBS) records/datasheet_runs.md
	$(PYTHON) doc/plots.py gain_code build/datasheet/single/spec/gain_code/tt "make datasheet-runs" doc/gain_code.png build/datasheet/gain_code.csv \
	  $(if $(MODEL_GAINS),--model $(MODEL_GAINS))
	$(PYTHON) doc/plots.py noise build/datasheet/single/spec/noise_spectrum/tt "make datasheet-runs" doc/noise_spectrum.png
	$(PYTHON) doc/plots.py startup build/datasheet/single/spec/startup/tt "make datasheet-runs" doc/startup.png
	$(PYTHON) doc/plots.py demo build/datasheet/rarm/spec/fullscale/tt_rarm_1k "make datasheet-runs" doc/demo.png

# What an integrator needs, outside CI: the pins bench on 8 seeds at every corner, the rows of
# the short benches with IREF 10% either side of 10 uA, the bridge on the ends of the supply
# range (common mode 0.855 and 0.945 V) and a TRIM change and input overloads in operation.
# signoff sim exits 1 when a row misses, and the supply row does at 11 uA, because the supply
# scales with IREF.
INTEGRATION_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_lowv

integration-runs: netlist layout
	signoff sim signoff/magpie_excitation.toml pins --corner $(INTEGRATION_CORNERS) --samples 8 -j $(JOBS) --out build/integration/pins
	signoff sim signoff/magpie.toml fullscale offset supply noise ac loop ota --corner $(INTEGRATION_CORNERS) --samples 0 \
	  --at iref=9u,11u -j $(JOBS) --out build/integration/iref \
	  || echo "integration-runs: rows missed with IREF at 9 or 11 uA; the record types them, and fails on a run with no figures"
	signoff sim signoff/magpie.toml fullscale --corner $(INTEGRATION_CORNERS) --samples 0 --at exc0=1.71,1.89 -j $(JOBS) \
	  --out build/integration/common_mode
	signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at exc0=1.71,1.8,1.89 -j $(JOBS) --out build/integration/common_mode_offset
	signoff sim records/diagnostics.toml in_use --corner tt,ss_cold --samples 0 -j $(JOBS) --out build/integration/in_use
	$(PYTHON) records/integration_runs.py build/integration "make integration-runs" records/integration_runs.md

# the model's curve on doc/gain_code.png, after make model-records and make datasheet-runs
gain-code-model:
	$(PYTHON) records/model_gain_code.py build/model_run build/datasheet/gain_code.csv build/datasheet/model_gains.csv
	$(PYTHON) doc/plots.py gain_code build/datasheet/single/spec/gain_code/tt "make datasheet-runs and make model-records" \
	  doc/gain_code.png build/datasheet/gain_code.csv --model build/datasheet/model_gains.csv

# the input pair's share of the noise, read by device name on the schematic
noise-share: netlist
	signoff sim records/diagnostics.toml noise_share --schematic --corner tt -j 1 --out build/noise_share

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_lowp ff_cold_highp ss_cold_highv ff_cold_lowv ss_hot_lowp ff_hot_lowv
CROSSING_BENCHES := switches powerup ota ac loop noise fullscale
# vg_op has only sampled rows, and two seeds are the fewest that signoff sim runs
CROSSING_SEEDED := vg_op
JOBS ?= $(shell nproc)
comma := ,
empty :=
space := $(empty) $(empty)

crossings: netlist layout
	signoff sim records/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) \
	  --corner $(subst $(space),$(comma),$(CROSSINGS)) --out build/crossings
	signoff sim records/crossings.toml $(CROSSING_SEEDED) --samples 2 -j $(JOBS) \
	  --corner $(subst $(space),$(comma),$(CROSSINGS)) --out build/crossings_seeded
	$(PYTHON) records/crossings.py build/crossings,build/crossings_seeded "make crossings" records/crossings.md $(CROSSINGS)

# the whole sign-off: every configuration, then what is still open
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run at once, each into its own log, printed in turn when all have ended.
# magpie takes as many jobs as cores and the two small configurations two jobs each. The faults
# check shares the jobs among the planted faults, at least one each, and runs the corners of one
# fault one after another in its share: with six faults on 8 jobs the six excitation_late runs of
# ground_comparator_open, about 2 minutes each, held the end of the run for 11 to 12 minutes on
# one core. So excitation_late and that fault are judged in magpie_excitation, beside the magpie
# check. More jobs than cores cost more CPU than they save: at 12 jobs on 8 cores each fault had
# two lanes, but the macro's benches took about twice as long a run and the whole run on 13924d2
# took 35.1 minutes (spec 28.3, faults 6.4); with 18 jobs the same runs did their work 1.5 to 2
# times slower in all.
CHECK_JOBS ?= $(shell nproc)
SIDE_JOBS ?= 2
jobs_of = $(if $(filter magpie,$(1)),$(CHECK_JOBS),$(SIDE_JOBS))

check: test layout
	@rm -rf build/check && mkdir -p build/check
	@$(foreach config,$(CONFIGS),\
	  ( signoff run -j $(call jobs_of,$(basename $(notdir $(config)))) $(config) \
	      >build/check/$(basename $(notdir $(config))).log 2>&1; \
	    echo $$? >build/check/$(basename $(notdir $(config))).rc ) & ) wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.rc)" = 0 ] || failed=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$failed

clean:
	rm -rf build
