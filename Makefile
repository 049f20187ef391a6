#------------------------------------------------------------------------------
# Makefile  Gallery, tests and sign-off of bohprim
#------------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= $(PYTHON_EXE)
GALLERY  := $(basename $(notdir $(wildcard gallery/gal_*.spice)))
SIZES    := $(shell sed -n 's/^\.subckt \([A-Za-z0-9_]*\).*/\1/p' gallery/sizes.spice)
SOURCES  := $(wildcard bohprim/*.tcl) gallery/gallery.tcl gallery/gds_fix.py gallery/kitgds.py
RHIGH    := $(filter gal_rhigh_%,$(GALLERY))

.PHONY: setup gallery png bias test tcltest pytest guardcheck devices analysis analysistest signoff pending lock clean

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

# bias set as SPICE parameters and JSON
bias: build/bias/typ.spice build/bias/typ.json

build/bias/typ.spice build/bias/typ.json &: bias/typ.tcl bias/render.tcl
	tclsh bias/render.tcl bias/typ.tcl build/bias

tcltest: build/gallery/.done
	bash tests/tcl/run.sh

pytest:
	$(PYTHON) -m pytest -q tests/py

# guard ring check of every built GDS that places a listed cell
guardcheck:
	$(PYTHON) rules/guard_ring.py --find build/gds

# device and kit table of the hand analysis
devices:
	tclsh analysis/measure.tcl

# hand analysis: doc/analysis.md and every expected figure
analysis: bias
	tclsh analysis/document.tcl

analysistest: bias
	tclsh tests/analysis/all.tcl

signoff: gallery
	signoff run signoff/bohprim.toml

pending:
	@echo "signoff/pending (open rows):"; cat signoff/pending

test: setup
	bash tests/run_all.sh

# developer's copy of the locked specification; CI never runs it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
