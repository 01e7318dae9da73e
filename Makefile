# beitap build

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC ?= magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

PRIMITIVES := guard_ring cap_array cap_fine cap_fine2 cap_fine4 delay_cell inv_pair_cc bias_rppd sa_dff tap_mux
BLOCKS := delay_line
GDS := $(PRIMITIVES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)

.PHONY: all layout test check-rings clean

all: layout

layout: $(GDS)

# Magic generators
build/gds/%.gds: layout/%.tcl layout/cell.tcl layout/draw.tcl layout/rings.tcl spec/primitives.tcl
	@mkdir -p build/gds build/mag build/log
	@echo "magic: $*"
	$(MAGIC) layout/$*.tcl > build/log/$*.magic.log 2>&1 < /dev/null || { tail -n 30 build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -n 30 build/log/$*.magic.log; exit 1; }

build/gds/cap_fine.gds build/gds/cap_fine2.gds build/gds/cap_fine4.gds: layout/cap_array.tcl

# Blocks place the built primitives as subcells
build/gds/delay_line.gds: spec/tester.tcl $(PRIMITIVES:%=build/gds/%.gds)

# Guard-ring check on every primitive, which fails unless the script ends with its PASS line
check-rings: layout layout/ringcheck.tcl
	@mkdir -p build/log
	@echo "ringcheck: $(PRIMITIVES) $(BLOCKS)"
	@$(MAGIC) layout/ringcheck.tcl $(PRIMITIVES) $(BLOCKS) > build/log/ringcheck.log 2>&1 < /dev/null; \
	status=$$?; \
	grep '^ringcheck: ' build/log/ringcheck.log; \
	if [ $$status -ne 0 ] || ! tail -n 1 build/log/ringcheck.log | grep -q '^ringcheck: PASS'; then \
		echo "ringcheck: failed with status $$status, see build/log/ringcheck.log"; exit 1; \
	fi

test: layout
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
