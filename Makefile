#------------------------------------------------------------------------------
# Makefile  Gallery, tests and sign-off of bohprim
#------------------------------------------------------------------------------

# tools and file lists
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= $(PYTHON_EXE)
GALLERY  := $(basename $(notdir $(wildcard gallery/gal_*.spice)))
SIZES    := $(shell sed -n 's/^\.subckt \([A-Za-z0-9_]*\).*/\1/p' gallery/sizes.spice)
SOURCES  := $(wildcard bohprim/*.tcl) gallery/gallery.tcl gallery/gds_fix.py gallery/kitgds.py
RHIGH    := $(filter gal_rhigh_%,$(GALLERY))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
BENCHES  := $(basename $(notdir $(wildcard benches/*.sch)))

.PHONY: setup gallery png bias netlists test tcltest pytest guardcheck devices analysis analysistest signoff pending lock clean

# packages from Debian and PyPI
setup:
	bash .ci/install

# cells, views, GDS and pictures
gallery: setup build/gallery/.done png

build/gallery/.done: $(SOURCES)
	@mkdir -p build/gallery build/gds
	HOME=$${HOME:-/tmp} $(MAGIC) gallery/gallery.tcl </dev/null > build/gallery.log 2>&1 \
	    || { cat build/gallery.log; echo "gallery: magic failed"; exit 1; }
	@grep -c '^gallery:' build/gallery.log | sed 's/$$/ cells drawn/'
	@for c in $(GALLERY) $(SIZES); do test -s build/gds/$$c.gds || { echo "gallery: no GDS for $$c"; exit 1; }; done
	$(PYTHON) gallery/gds_fix.py $(RHIGH:%=build/gds/%.gds)
	@touch $@

png: build/gallery/.done
	@mkdir -p build/png
	@for c in $(GALLERY); do $(PYTHON) gallery/gallery_png.py build/gds/$$c.gds build/png/$$c.png || exit 1; done
	@echo "gallery: pictures in build/png/"

# bias SPICE and JSON
bias: build/bias/typ.spice build/bias/typ.json

build/bias/typ.spice build/bias/typ.json &: bias/typ.tcl bias/render.tcl
	tclsh bias/render.tcl bias/typ.tcl build/bias

# cell and testbench netlists
netlists: $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	$(call xschem_netlist,$<,$@,1)

build/benches/%.spice: benches/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	$(call xschem_netlist,$<,$@,0)

# PDK is set because the PDK's xschemrc reads it, and HOME gets a .xschem
# folder because xschem needs one. A symbol xschem cannot find is only a line
# in its netlist, so that line fails the run.
xschem_work = build/xschem/$(lastword $(subst /, ,$(dir $(1))))/$(basename $(notdir $(1)))
define xschem_netlist
	@rm -rf $(2) $(call xschem_work,$(2)) && mkdir -p $(call xschem_work,$(2))/home/.xschem $(dir $(2))
	PDK=ihp-sg13g2 HOME=$(CURDIR)/$(call xschem_work,$(2))/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	    timeout 120 xschem -n -s -q -x --rcfile $(XSCHEMRC) -l $(CURDIR)/$(call xschem_work,$(2)).log \
	    --tcl 'set undo_type memory; set top_is_subckt $(3)' \
	    -o $(CURDIR)/$(call xschem_work,$(2)) $(CURDIR)/$(1) </dev/null \
	    || { cat $(call xschem_work,$(2)).log; echo "netlists: xschem failed on $(1)"; exit 1; }
	@test -s $(call xschem_work,$(2))/$(notdir $(2)) || { echo "netlists: xschem wrote no netlist of $(1)"; exit 1; }
	@! grep 'IS MISSING' $(call xschem_work,$(2))/$(notdir $(2)) || { echo "netlists: $(1) places a symbol xschem cannot find"; exit 1; }
	@mv $(call xschem_work,$(2))/$(notdir $(2)) $(2)
endef

# test targets
tcltest: build/gallery/.done
	bash tests/tcl/run.sh

pytest:
	$(PYTHON) -m pytest -q tests/py

# guard rings of built GDS
guardcheck:
	$(PYTHON) rules/guard_ring.py --find build/gds

# hand analysis device table
devices: netlists
	tclsh analysis/measure.tcl

# hand analysis and figures
analysis: bias
	tclsh analysis/document.tcl

analysistest: bias netlists
	tclsh tests/analysis/all.tcl

# sign-off runs
signoff: gallery bias netlists
	signoff run signoff/bohprim.toml
	signoff run signoff/csdvs.toml

pending:
	@echo "signoff/pending (open rows):"; cat signoff/pending

test: setup
	bash tests/run_all.sh

# developer copy, not in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
