# bohprimitives: entry points. `make gallery` builds every gallery cell with its views and a
# picture; `make test` runs everything CI runs. Run from the repository's root.

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= $(PYTHON_EXE)
CELLS    := $(basename $(notdir $(wildcard gallery/gal_*.spice)))
SOURCES  := $(wildcard bohprim/*.tcl) gallery/gallery.tcl

.PHONY: setup gallery png test tcltest pytest signoff pending lock clean

# what the project uses, from Debian's packages and PyPI; quick when all is there
setup:
	bash .ci/install

# every gallery cell: build/gallery/<cell>.mag .sym .spice, build/gds/<cell>.gds, build/png/<cell>.png
gallery: setup build/gallery/.done png

build/gallery/.done: $(SOURCES)
	@mkdir -p build/gallery build/gds
	HOME=$${HOME:-/tmp} $(MAGIC) gallery/gallery.tcl </dev/null > build/gallery.log 2>&1 \
	    || { cat build/gallery.log; echo "gallery: magic failed"; exit 1; }
	@grep '^gallery:' build/gallery.log
	@for c in $(CELLS); do test -s build/gds/$$c.gds || { echo "gallery: no GDS for $$c"; exit 1; }; done
	@touch $@

png: build/gallery/.done
	@mkdir -p build/png
	@for c in $(CELLS); do $(PYTHON) gallery/gallery_png.py build/gds/$$c.gds build/png/$$c.png || exit 1; done
	@echo "gallery: pictures in build/png/"

tcltest:
	bash tests/tcl/run.sh

pytest:
	$(PYTHON) -m pytest -q tests/py

# the project's sign-off of the gallery, whole; only a last line SIGNOFF PASS is signed off
signoff: gallery
	signoff run signoff/bohprim.toml

pending:
	@echo "signoff/pending (open rows):"; cat signoff/pending

# everything CI runs, ending with one line "N passed, N failed" over the project's own tests
test: setup
	bash tests/run_all.sh

# copy the locked specification from the shared folder (a developer's step; CI never runs it)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
