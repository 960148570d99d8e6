CONFIG := signoff/damtrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
DATASHEET := corners/datasheet.toml
CI_RUNS := build/signoff/damtrim/spec
SAMPLES_30 := $(shell seq 1 30)

.PHONY: test unit signoff pending demo sim oppoint gds wire-loads layout-png crossings rules model model-offset records datasheet thd-accuracy

# every configuration runs and the pending list is printed whatever the verdicts; any failure fails the target
# signoff/damtrim.toml runs beside the cells' own configurations, which take two cores one after another and
# fill the cores that its faults and its last runs leave idle; each log is printed once all are done, and the
# rule figures read the GDS already built, which the runs are reading too
test: unit gds model
	mkdir -p build/logs; status=0; \
	signoff run signoff/damtrim.toml > build/logs/damtrim.log 2>&1 & main=$$!; \
	for config in $(filter-out signoff/damtrim.toml,$(CONFIGS)); do \
	  signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; done; \
	$(MAKE) --no-print-directory -o gds rules > build/logs/rules.log 2>&1 || status=1; \
	wait $$main || status=1; \
	cat build/logs/rules.log; for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	python3 -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

demo:
	signoff sim $(CONFIG) step2 --corner tt
	python3 -m damtrim.plot step2 build/signoff/damtrim.sim.step2/spec/step2/tt doc/step2_tt.png
	signoff sim $(CONFIG) trim --corner tt
	@echo "one trim search, mismatch sample 1 at tt:"
	@cat build/signoff/damtrim.sim.trim/spec/trim/tt_temp_27_sample_1/command.log

# one bench at one corner while designing: make sim BENCH=lg_dm CORNER=fast_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

oppoint:
	signoff sim $(CONFIG) oppoint --corner tt --schematic
	python3 -m damtrim.oppoint --doc build/signoff/damtrim.sim.oppoint/spec/oppoint/tt > doc/operating_point.md

# each cell's shortest benches at the corner crossings, outside CI
crossings:
	python3 -m damtrim.crossings runs/crossings.md

# the amplifier's Verilog-A model, compiled for ngspice (build/ is not committed)
model: build/model/damtrim.osdi

build/model/damtrim.osdi: model/damtrim.va model/offset.vams
	mkdir -p build/model
	openvaf model/damtrim.va -o $@

# the model's default offset, from the trim run's 30 mismatch samples at tt
model-offset: gds model
	signoff sim $(CONFIG) trim --corner tt
	python3 -m damtrim.model_offset build/signoff/damtrim.sim.trim/spec/trim tt_temp_27 > model/offset.vams

# records too long for CI, through the model fitted at tt (runs/records.md, failures too)
records: gds model
	signoff sim $(CONFIG) model --corner tt
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/damtrim.sim.model/spice \
	  python3 -m damtrim.records build/signoff/damtrim.sim.model/spec/model/tt runs/records.md

# every run that the datasheet names, its curves, and doc/datasheet.md from doc/datasheet.in.md
datasheet: gds model
	signoff run $(CONFIG)
	signoff run signoff/damtrim_ota.toml
	signoff run signoff/damtrim_macro.toml
	for bench in noise range; do signoff sim $(DATASHEET) $$bench || exit 1; done
	signoff sim $(DATASHEET) cmrr --corner tt --samples 30
	signoff sim $(DATASHEET) cmrr --corner tt --samples 30 --schematic --out build/signoff/datasheet.sim.cmrr.schematic
	signoff sim $(DATASHEET) offset_budget --corner tt --samples 60
	signoff sim $(DATASHEET) psrr_sweep --corner tt --samples 30
	mkdir -p build/datasheet
	python3 -m damtrim.offset_bench shares build/signoff/datasheet.sim.offset_budget/spec/offset_budget > build/datasheet/offset_budget.txt
	python3 -m damtrim.curves open_loop $(foreach c,tt slow_cold fast_hot,$(CI_RUNS)/ol/$(c)) doc/curve_open_loop.png
	python3 -m damtrim.curves step $(foreach c,tt slow_cold fast_hot,$(CI_RUNS)/step2/$(c)) doc/curve_step.png
	python3 -m damtrim.curves psrr $(foreach n,$(SAMPLES_30),build/signoff/datasheet.sim.psrr_sweep/spec/psrr_sweep/tt_sample_$(n)) doc/curve_psrr.png
	python3 -m damtrim.curves offset $(foreach n,$(SAMPLES_30),$(CI_RUNS)/trim/tt_temp_27_sample_$(n)) doc/curve_offset.png
	$(MAKE) --no-print-directory layout-png
	python3 -m damtrim.datasheet doc/datasheet.in.md doc/datasheet.md

# the thd row's sine at three amplitudes and two tolerances (runs/thd_accuracy.md), about 17 minutes
thd-accuracy: gds model
	signoff sim $(DATASHEET) thd_check --corner tt --at amp=0.05,0.1,0.2 -j 2
	signoff sim $(DATASHEET) thd_tight --corner tt --at amp=0.05,0.1,0.2 -j 2

# every cell's layout from its script in layout/, then the macro that places them, and its lef
# (build/ is not committed; views/damtrim.lef is the committed copy, held equal by signoff)
# the kit's PCell library writes and deletes a file of a fixed name in the temporary folder, so
# builds that run at once (signoff builds faults in parallel) each get a folder of their own
LAYOUTS := ota fbnet cmfb bias trimdac damtrim
gds:
	scratch=$$(mktemp -d) && export TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout; status=0; \
	for cell in $(LAYOUTS); do $${PYTHON_EXE:-python3} layout/$$cell.py || { status=1; break; }; done; \
	rm -rf $$scratch; [ $$status = 0 ] && python3 -m damtrim.lef build/gds/damtrim.gds ip/damtrim.spice build/lef/damtrim.lef

# the top's wiring capacitance on each net between the cells, the macro's extraction less the cells'
# own (runs/wire_loads.txt, generated), which ip/driver.spice carries as the benches' loads
wire-loads: gds
	signoff extract signoff/damtrim_macro.toml damtrim
	for cell in $(filter-out damtrim,$(LAYOUTS)); do signoff extract signoff/damtrim_$$cell.toml $$cell || exit 1; done
	{ echo "# written by make wire-loads: python3 -m damtrim.wire_loads on signoff extract of the macro and of each cell"; \
	  python3 -m damtrim.wire_loads build/extracted/damtrim.spice build/extracted ip/damtrim.spice; } > runs/wire_loads.txt.new
	mv runs/wire_loads.txt.new runs/wire_loads.txt

# the project's own LU.b and wide-line spacing figures on every layout, failing on a violation
rules: gds
	status=0; for cell in $(LAYOUTS); do python3 -m damtrim.layout_rules --check build/gds/$$cell.gds || status=1; done; exit $$status

# small pictures of the ota core and the whole macro for the README and the datasheet
layout-png: gds
	python3 -m damtrim.layout_png build/gds/ota.gds doc/ota_layout.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	python3 -m damtrim.layout_png build/gds/damtrim.gds doc/damtrim_layout.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
