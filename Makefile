# ----------------------------------------------------------------------------
# Makefile    netlists, tests and sign-off of the readout channel
# ----------------------------------------------------------------------------

LEAVES   := csa conveyor opamp discriminator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
JOBS     ?= 8
MISMATCH_JOBS ?= 2

NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all setup netlists bare layout picture test signoff pulse check crossings \
        mismatch extracted clean

all: netlists

netlists: $(NETLISTS)

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends; they are restored, and
# the cell's estimated wire loads go in just before .ends. Several xschem runs
# started within one second can cut a netlist short unless undo is in memory.

build/cells/%.spice: cells/%.sch cells/wires/%.spice
	@mkdir -p build/cells/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/cells/xschem -N $*.spice $<
	@grep -q '^\*\*\.ends' build/cells/xschem/$*.spice || \
	    { echo "xschem wrote no complete netlist of $*"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e '/^\*\*\.ends/,$$d' \
	    build/cells/xschem/$*.spice > $@.tmp
	printf '* estimated wire loads, from cells/wires/%s.spice\n' $* >> $@.tmp
	grep -v '^\*' cells/wires/$*.spice >> $@.tmp
	printf '.ends\n' >> $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Bare netlists and the drawn core
# ----------------------------------------------------------------------------
# The drawn core is compared and simulated without estimated wire loads, so
# its schematic takes the leaf netlists as xschem wrote them.

BARE := $(LEAVES:%=build/cells/bare/%.spice) build/cells/bare/core.spice

bare: $(BARE)

build/cells/bare/%.spice: build/cells/%.spice
	@mkdir -p build/cells/bare
	sed -e 's/^\*\*\.subckt/.subckt/' -e '/^\*\*\.ends/,$$d' \
	    build/cells/xschem/$*.spice > $@.tmp
	printf '.ends\n' >> $@.tmp
	mv $@.tmp $@

build/cells/bare/core.spice: cells/core.spice
	@mkdir -p build/cells/bare
	sed -e 's|^\.include \.\./build/cells/|.include |' $< > $@

LAYOUT_TCL := $(wildcard layout/*.tcl)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: $(LAYOUT_TCL) layout/fix_gds.py build/cells/bare/csa.spice \
                       build/cells/bare/conveyor.spice build/cells/bare/core.spice
	@mkdir -p build/layout
	rm -f build/layout/core_magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1 || \
	    { tail -30 magic.log; exit 1; }
	@test -f build/layout/core_magic.gds || \
	    { grep -i error build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/layout/core_magic.gds $@

picture: doc/plots/core_layout.png

doc/plots/core_layout.png: build/layout/core.gds tools/layout_picture.py
	$(PYTHON_EXE) tools/layout_picture.py $< $@

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

setup:
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	@echo "put $(CURDIR)/build/venv/bin first in PATH"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

pulse: netlists bare layout
	signoff sim signoff/channel.toml pulse --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration is run whole; the pending list is printed either way.
signoff: netlists bare layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

check: netlists test signoff

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Each writes its results, misses too, into doc/ and exits 1 on a failed run.

NETLIST ?= layout

crossings: netlists bare layout
	$(PYTHON) tools/crossings.py --jobs $(JOBS) --netlist $(NETLIST)

mismatch: netlists
	$(PYTHON) tools/mismatch.py --samples 200 --jobs $(JOBS)

extracted: netlists bare layout
	$(PYTHON) tools/extracted.py --jobs $(JOBS) --mismatch-jobs $(MISMATCH_JOBS)

clean:
	rm -rf build
