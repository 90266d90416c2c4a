# kokphasemax: benches, tests and sign-off

CONFIG := signoff/kokphasemax.toml
CHAIN := track tone linearity settling startup
SIM := build/signoff/kokphasemax.sim

.PHONY: typical test signoff crossings gds plot tools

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

# every configuration in signoff/, whole
signoff: tools gds
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI; every bench's
# printout, misses too, is kept in build/crossings/BENCH.log for doc/crossings.md
CROSSINGS := ss_cold,ff_hot_low,fs_hot_low,sf_hot_low,ss_cold_low_rc,ff_hot_high_rc
CROSSING_BENCHES := gm_window offsets stability outmirror startup
crossings: tools gds
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) \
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

tools:
	@mkdir -p build
	@for tool in ngspice signoff magic netgen python3; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: \$$PDK_ROOT/sky130A"; exit 1; }
	@python3 -c 'import klayout.db' || { echo "missing module: klayout (python3)"; exit 1; }
