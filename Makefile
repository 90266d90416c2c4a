# kokphasemax: benches, tests and sign-off

CONFIG := signoff/kokphasemax.toml
CHAIN := track tone linearity settling startup
SIM := build/signoff/kokphasemax.sim

.PHONY: typical test signoff tools

# the chain's benches at the typical corner, then one results table; a missed row is a result, but a
# bench that gave no value (or no table) fails the job
typical: tools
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
