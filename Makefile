# kokphasemax: benches, tests and sign-off

CONFIG := signoff/kokphasemax.toml
CHAIN := track tone linearity settling startup
SIM := build/signoff/kokphasemax.sim

.PHONY: typical test signoff tools

# the chain's benches at the typical corner, then one results table
typical: tools
	@status=0; \
	for bench in $(CHAIN); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/typical.$$bench.log 2>&1 || status=1; \
	done; \
	head -n 2 $(SIM).track/spec/table.md; \
	for bench in $(CHAIN); do tail -n +3 $(SIM).$$bench/spec/table.md; done; \
	exit $$status

# the tests of the project's own measurement code
test: tools
	@bash tests/run

# every configuration in signoff/, whole
signoff: tools
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

tools:
	@mkdir -p build
	@for tool in ngspice signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: \$$PDK_ROOT/sky130A"; exit 1; }
