# kokphasemax: benches, tests and sign-off

CONFIG := signoff/kokphasemax.toml
CHAIN := track tone linearity settling startup
SIM := build/signoff/kokphasemax.sim
COMMA := ,

.PHONY: typical test signoff crossings gds plot records datasheet tools

# the chain's benches at the typical corner, then one results table; a missed row is a result, but a
# bench that gave no value (or no table) fails the job
typical: tools gds
	@for bench in $(CHAIN); do \
	  rm -f $(SIM).$$bench/spec/table.md; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/typical.$$bench.log 2>&1; \
	done; \
	head -n 2 $(SIM).track/spec/table.md; \
	status=0; \
	for bench in $(CHAIN); do \
	  tail -n +3 $(SIM).$$bench/spec/table.md || status=1; \
	  if grep -q 'not measured' $(SIM).$$bench/spec/table.md; then status=1; fi; \
	done; \
	exit $$status

# the tests of the project's own measurement code
test: tools
	@bash tests/run

# every configuration in signoff/, whole, each with its time
signoff: tools gds
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "time: $$config took $$(( $$(date +%s) - start )) s"; \
	done

# each block's shortest bench at the crossings of the specification's ranges, without mismatch, outside
# CI; every bench's printout, misses too, is kept in build/crossings/BENCH.log for doc/crossings.md
CROSSINGS := ss_cold,ff_hot_low,fs_hot_low,sf_hot_low,ss_cold_low_rc,ff_hot_high_rc
CROSSING_BENCHES := static negative tone settling gm_window offsets stability outmirror startup pd handover tie
crossings: tools gds
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E '^(row|$$bench )' build/crossings/$$bench.log; \
	done; \
	exit $$status

# the drawn max core, and its picture for doc/
gds: build/gds/kpm_maxcore.gds

build/gds/kpm_maxcore.gds: layout/maxcore.py ip/kpm_maxcore.spice
	python3 layout/maxcore.py

plot: gds
	python3 layout/plot.py

# runs of single benches at the three corners, outside CI, for the records and the datasheet's plots; each
# bench's folder is build/runs/BENCH, remade when the bench, the model or a block changes
RUNS := build/runs
RUN_SOURCES := $(wildcard ip/*.spice benches/*.inc benches/*.ctl benches/measure/*.ctl) build/gds/kpm_maxcore.gds

# signoff sim exits non-zero when a row is missed, which is a result here; a run fails when it leaves no
# table or a figure not measured (signoff empties the folder first)
run_bench = signoff sim $(CONFIG) $(1) --out $(RUNS)/$(2) > $(RUNS).$(2).log 2>&1; \
	test -s $(RUNS)/$(2)/spec/table.md && ! grep -q 'not measured' $(RUNS)/$(2)/spec/table.md

$(RUNS)/model/spec/table.md: model/bench.py model/fit.py model/kokphasemax.sv model/tb_static.sv $(RUN_SOURCES)
	$(call run_bench,model --corner tt$(COMMA)ss_cold$(COMMA)ff_hot,model)
$(RUNS)/linearity/spec/table.md: benches/linearity.sp $(RUN_SOURCES)
	$(call run_bench,linearity --corner tt$(COMMA)ss_cold$(COMMA)ff_hot --samples 0,linearity)
$(RUNS)/tone/spec/table.md: benches/tone.sp $(RUN_SOURCES)
	$(call run_bench,tone --corner tt --samples 0,tone)
$(RUNS)/bandwidth/spec/table.md: benches/bandwidth.sp $(RUN_SOURCES)
	$(call run_bench,bandwidth --corner tt$(COMMA)ss_cold$(COMMA)ff_hot,bandwidth)

# the model's long records at the three corners, outside CI: the model bench fits each corner, the linearity
# bench gives the transistors' step means at tt, and model/records.py writes doc/records.md (misses too)
records: tools gds $(RUNS)/model/spec/table.md $(RUNS)/linearity/spec/table.md
	python3 model/records.py $(RUNS)/model $(RUNS)/linearity/spec/linearity/tt/run.log

# the datasheet's plots (doc/fig_*.png) from the same runs
datasheet: tools gds $(RUNS)/model/spec/table.md $(RUNS)/linearity/spec/table.md $(RUNS)/tone/spec/table.md $(RUNS)/bandwidth/spec/table.md
	python3 -m pip install -q matplotlib
	python3 doc/figures.py $(RUNS)

tools:
	@mkdir -p build
	@for tool in ngspice signoff magic netgen python3 iverilog vvp; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: \$$PDK_ROOT/sky130A"; exit 1; }
	@python3 -c 'import klayout.db' || { echo "missing module: klayout (python3)"; exit 1; }
