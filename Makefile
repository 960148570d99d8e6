CONFIG := signoff/damtrim.toml
CORNER ?= tt

.PHONY: test unit signoff pending demo sim oppoint

# the pending list is printed whatever the verdict, and the verdict is the exit status
test: unit
	status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

demo:
	signoff sim $(CONFIG) step2 --corner tt
	python3 -m damtrim.plot step2 build/signoff/damtrim.sim.step2/spec/step2/tt doc/step2_tt.png
	signoff sim $(CONFIG) trim --corner tt
	@echo "one trim search, mismatch sample 1 at tt:"
	@cat build/signoff/damtrim.sim.trim/spec/trim/tt_sample_1/command.log

# one bench at one corner while designing: make sim BENCH=lg_dm CORNER=fast_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

oppoint:
	signoff sim $(CONFIG) oppoint --corner tt --schematic
	python3 -m damtrim.oppoint --doc build/signoff/damtrim.sim.oppoint/spec/oppoint/tt > doc/operating_point.md
