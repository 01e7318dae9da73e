# beitap build

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC ?= magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

PRIMITIVES := guard_ring cap_array delay_cell
GDS := $(PRIMITIVES:%=build/gds/%.gds)

.PHONY: all layout test clean

all: layout

layout: $(GDS)

# Magic generators
build/gds/%.gds: layout/%.tcl layout/cell.tcl layout/draw.tcl layout/rings.tcl spec/primitives.tcl
	@mkdir -p build/gds build/mag build/log
	@echo "magic: $*"
	$(MAGIC) layout/$*.tcl > build/log/$*.magic.log 2>&1 < /dev/null || { tail -n 30 build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -n 30 build/log/$*.magic.log; exit 1; }

test: layout
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
