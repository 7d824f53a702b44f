MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY = $(wildcard lathecells/*.tcl)
CONFIGS = primitives ota por
SIGNOFF_RUNS = $(CONFIGS:%=build/signoff-%.out)

.PHONY: all layout netlists test signoff check-centroid check-rings clean

all: layout netlists signoff

layout: build/mag/primitives.done

build/mag/primitives.done: layout/primitives.tcl layout/sweep.tcl $(LIBRARY)
	rm -rf build/mag
	mkdir -p build
	$(MAGIC) layout/primitives.tcl < /dev/null > build/primitives.out 2>&1 || { cat build/primitives.out; exit 1; }
	touch $@

netlists: netlist/prim/primitives.done

netlist/prim/primitives.done: netlist/primitives.tcl layout/sweep.tcl $(LIBRARY)
	tclsh netlist/primitives.tcl
	touch $@

test: layout
	tclsh tests/all.tcl

check-centroid: layout
	tclsh checks/centroid.tcl build/mag/dp_*.mag

check-rings: layout
	tclsh checks/ringnets.tcl build/mag/gr_*.mag

signoff: layout netlists
	@failed=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml > build/signoff-$$config.out 2>&1; status=$$?; \
	    echo "$$config: $$(tail -n 1 build/signoff-$$config.out) ($$(( $$(date +%s) - start )) s)"; \
	    [ $$status -eq 0 ] || { failed=1; cat build/signoff-$$config.out; }; \
	done; exit $$failed

clean:
	rm -rf build
