XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics sim check test signoff coefficients clean

all: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@

# The schematics are drawn by the scripts in xschem/draw; rerun them after editing one.
schematics:
	for script in xschem/draw/[a-z]*.py; do case $$script in */schgen.py|*/parts.py) ;; *) python3 $$script ;; esac; done

sim: all
	signoff sim signoff/nepsdm.toml mod --corner tt

coefficients:
	python3 model/coefficients.py --write

test:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all
	@status=0; python3 -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
