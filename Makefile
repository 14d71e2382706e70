PYTHON ?= python3
CONFIG := signoff/virna.toml
BENCHES := function tc trim line psrr startup startup_zero_bias startup_zero_source startup_zero_both startup_dip supply noise

.PHONY: all table sizing check test clean $(addprefix sim-,$(BENCHES))

all: table

# every bench once at the typical corner, then the rows they feed
table: $(addprefix sim-,$(BENCHES))
	@for bench in $(BENCHES); do cat build/signoff/virna.sim.$$bench/spec/table.md; echo; done

$(addprefix sim-,$(BENCHES)): sim-%:
	@signoff sim $(CONFIG) $* --corner tt > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }

sizing:
	$(PYTHON) -m sizing
	$(PYTHON) -m sizing.circuit

check:
	$(PYTHON) -m pytest -q tests

test: check
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

$(shell mkdir -p build)
