PYTHON ?= python3
CONFIG := signoff/virna.toml
BENCHES := function tc trim line psrr startup startup_zero_bias startup_zero_source startup_zero_both startup_dip startup_return supply noise \
  range_function range_tc range_line range_change range_ng range_idle

.PHONY: all table sizing check test clean crossings $(addprefix sim-,$(BENCHES))

all: table

# every bench once at the typical corner, then the rows they feed
table: $(addprefix sim-,$(BENCHES))
	@for bench in $(BENCHES); do cat build/signoff/virna.sim.$$bench/spec/table.md; echo; done

$(addprefix sim-,$(BENCHES)): sim-%:
	@signoff sim $(CONFIG) $* --corner tt > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }

# the shortest bench of each block at the crossings that CI leaves out, two simulations at a time
CROSSINGS_CONFIG := crossings/virna_crossings.toml
CROSSINGS := ss_1v6_70c ff_1v6_70c ff_2v0_0c sf_1v6_0c sf_2v0_70c fs_1v6_0c fs_2v0_70c ss_rclow_1v6_0c ff_rchigh_2v0_70c
CROSSING_BENCHES := function tc line startup psrr
RAMPS := tt_ramp_10ms ss_cold_ramp_10ms tt_ramp_1ms ss_cold_ramp_1ms
CROSSING_RUNS := $(addsuffix .startup_ramp,$(RAMPS)) $(foreach crossing,$(CROSSINGS),$(addprefix $(crossing).,$(CROSSING_BENCHES)))

# The runs take a copy of the project made at the start, so that an edit during the half hour
# of simulation cannot mix two circuits in one table.
crossings:
	@rm -rf build/crossings
	@mkdir -p build/crossings/tree
	@git ls-files -z -co --exclude-standard | tar --null --ignore-failed-read -T - -cf - | tar -xf - -C build/crossings/tree
	@{ git rev-parse --short HEAD; git status --short -- spice bench signoff crossings; } > build/crossings/source.txt
	@$(MAKE) --no-print-directory -C build/crossings/tree layout > build/crossings/layout.log
	@$(MAKE) --no-print-directory -j2 $(CROSSING_RUNS:%=build/crossings/logs/%.log)
	@cd build/crossings/tree && $(PYTHON) crossings/table.py .. $(CROSSING_RUNS) --config $(CROSSINGS_CONFIG) --out ../table.md

# a run that fails still writes its log, and the table shows it as failed
build/crossings/logs/%.log:
	@mkdir -p $(@D)
	@echo "crossing $(word 1,$(subst ., ,$*)), bench $(word 2,$(subst ., ,$*))"
	@cd build/crossings/tree && signoff sim $(CROSSINGS_CONFIG) $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out ../runs/$* > ../logs/$*.log 2>&1; echo "signoff exit $$?" >> ../logs/$*.log

# the supply's return from 0 V after off times of 0.3 us to 1 ms, from a 10 us and a 1 ms fall, at the
# three corners; not run in CI
.PHONY: startup-return-offs
startup-return-offs: layout
	signoff sim $(CONFIG) startup_return --corner tt,ss_cold,ff_hot --at off=0.3e-6,1e-6,2e-6,5e-6,20e-6,100e-6,200e-6,1e-3 \
	  --at fall=10e-6,1e-3 -j 8 --out build/startup_return_offs

sizing:
	$(PYTHON) -m sizing
	$(PYTHON) -m sizing.circuit

.PHONY: layout layout-plot datasheet-plots
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(PYTHON) layout/virna_core.py

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/virna_core.gds doc/virna_core_layout.png

# datasheet figures from fresh runs of tc, line, trim and startup, and from the model report
datasheet-plots: model-report
	$(PYTHON) doc/plots.py

check:
	$(PYTHON) -m pytest -q tests

test: check layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

$(shell mkdir -p build)

# model figures that CI does not run: TC and trim over 300 mismatch samples, and the noise spectrum,
# at tt, ss_cold and ff_hot, written to build/model/
.PHONY: model-report
model-report: layout
	$(PYTHON) -m sizing.slope --seeds 0
	signoff sim $(CONFIG) model -j 2
	$(PYTHON) -m model.report build/signoff/virna.sim.model/spec/model
	@echo "$$(git rev-parse --short=7 HEAD)$$(git status --porcelain -- spice bench model signoff layout | grep -q . \
	  && echo ' with uncommitted changes')" > build/model/source.txt
