# ----------------------------------------------------------------------------
# Makefile    netlists, tests and sign-off of the readout channel
# ----------------------------------------------------------------------------

LEAVES   := csa conveyor opamp discriminator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
JOBS     ?= 8

NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all setup netlists bare layout lean macro picture test signoff pulse pulse-mismatch \
        pulse-schematic check crossings mismatch compare model-curves budget clean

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
# The drawn blocks are compared and simulated without estimated wire loads,
# so their schematics take the leaf netlists as xschem wrote them.

BLOCKS := core shaper channel
BARE   := $(LEAVES:%=build/cells/bare/%.spice) $(BLOCKS:%=build/cells/bare/%.spice)

bare: $(BARE)

build/cells/bare/%.spice: build/cells/%.spice
	@mkdir -p build/cells/bare
	sed -e 's/^\*\*\.subckt/.subckt/' -e '/^\*\*\.ends/,$$d' \
	    build/cells/xschem/$*.spice > $@.tmp
	printf '.ends\n' >> $@.tmp
	mv $@.tmp $@

# The channel's estimated loads between blocks are dropped from its bare
# netlist, which the macro's layout is compared with.
$(BLOCKS:%=build/cells/bare/%.spice): build/cells/bare/%.spice: cells/%.spice
	@mkdir -p build/cells/bare
	sed -e 's|^\.include \.\./build/cells/|.include |' -e '/cparasitic/d' $< > $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Each block is drawn by its own script, in a folder of its own, from the
# bare netlists of its cells.
DRAWN    := core shaper discriminator
GDS      := $(DRAWN:%=build/layout/%.gds)
LEAN     := $(DRAWN:%=build/lean/%.spice)

layout: $(GDS)

build/layout/core.gds: build/cells/bare/csa.spice build/cells/bare/conveyor.spice \
                       build/cells/bare/core.spice
build/layout/shaper.gds: build/cells/bare/opamp.spice build/cells/bare/shaper.spice
build/layout/discriminator.gds: build/cells/bare/discriminator.spice

build/layout/%.gds: layout/%.tcl layout/fix_gds.py
	@mkdir -p build/layout/$*
	rm -f build/layout/$*/$*_magic.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 || \
	    { tail -30 magic.log; exit 1; }
	@test -f build/layout/$*/$*_magic.gds || \
	    { grep -i error build/layout/$*/magic.log; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/layout/$*/$*_magic.gds $@

# ----------------------------------------------------------------------------
# Lean extractions of the drawn blocks
# ----------------------------------------------------------------------------
# Every bench simulates these netlists. With the key BLOCK_extracted set,
# signoff copies the given file back, so the extraction runs with the key
# empty. The finger-by-finger output is kept beside each lean netlist.

lean: $(LEAN) build/lean/channel.spice

build/lean/%.spice: build/layout/%.gds $(BARE) tools/lean.py signoff/%.toml
	@mkdir -p build/lean
	rm -f build/extracted/$*.spice
	signoff extract signoff/$*.toml $* -D $*_extracted= --out build/signoff/$*.extract \
	    > build/lean/$*.extract.log 2>&1 || { cat build/lean/$*.extract.log; exit 1; }
	cp build/extracted/$*.spice build/lean/$*_full.spice
	$(PYTHON) tools/lean.py build/lean/$*_full.spice $@

# ----------------------------------------------------------------------------
# Macro: the three drawn blocks in one column, and its LEF abstract
# ----------------------------------------------------------------------------

macro: build/layout/channel.gds build/layout/channel.lef build/lean/channel.spice

build/layout/channel.gds: $(GDS) build/cells/bare/channel.spice

build/layout/channel.lef: build/layout/channel.gds
	cp build/layout/channel/channel.lef $@

build/lean/channel.spice: build/layout/channel.gds build/layout/channel.lef $(BARE) \
                          tools/lean.py signoff/macro.toml
	@mkdir -p build/lean
	rm -f build/extracted/channel.spice
	signoff extract signoff/macro.toml channel -D channel_extracted= --out build/signoff/macro.extract \
	    > build/lean/channel.extract.log 2>&1 || { cat build/lean/channel.extract.log; exit 1; }
	cp build/extracted/channel.spice build/lean/channel_full.spice
	$(PYTHON) tools/lean.py build/lean/channel_full.spice $@

picture: doc/plots/core_layout.png doc/plots/shaper_layout.png doc/plots/discriminator_layout.png \
         doc/plots/channel_layout.png

doc/plots/%_layout.png: build/layout/%.gds tools/layout_picture.py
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

# One pulse at tt on the lean drawn blocks, without mismatch samples.
pulse: netlists bare lean
	@echo "pulse: drawn blocks from $(LEAN), the lean extractions of their GDS"
	signoff sim signoff/channel.toml pulse --corner tt --samples 0

# The pulse bench over the 30 fixed-seed samples of undershoot_mismatch.
pulse-mismatch: netlists bare lean
	signoff sim signoff/channel.toml pulse --corner tt --samples 30 -j $(JOBS)

# The same pulse on the core's schematic with estimated wire loads.
pulse-schematic: netlists bare
	signoff sim signoff/channel.toml pulse --corner tt --samples 0 $(SCHEMATIC_CORE)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The core's schematic with its estimated wire loads, in place of the drawn
# core, for comparison outside CI.
SCHEMATIC_CORE := -D core_layout= -D core_extracted= -D core_schematic=cells/core.spice

# Every configuration is run whole; the pending list is printed either way.
# Each step prints its wall and CPU seconds (GNU time), children included.
TIMED = /usr/bin/time -f "time: $(1) %e s wall, %U s user, %S s sys"

# The configurations share one pool of JOBS cores in two lanes: the channel's,
# the longest, with all but SIDE_JOBS of them, and the others one after
# another on the rest. Each run's output is kept and printed when it ends; a
# run that leaves no status has failed.
MAIN_CONFIG  := signoff/channel.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIDE_JOBS    ?= 2

signoff: netlists bare lean
	@mkdir -p build/logs
	@rm -f build/logs/*.status
	@( $(call TIMED,signoff $(MAIN_CONFIG)) signoff run $(MAIN_CONFIG) \
	    -j $$(( $(JOBS) - $(SIDE_JOBS) )) > build/logs/channel.log 2>&1; \
	    echo $$? > build/logs/channel.status ) & \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(call TIMED,signoff $$config) signoff run $$config -j $(SIDE_JOBS) \
	        > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; \
	    cat build/logs/$$name.log; \
	done; \
	wait; cat build/logs/channel.log; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || \
	        { echo "signoff: $$config did not pass"; status=1; }; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

check:
	@$(call TIMED,build) $(MAKE) --no-print-directory netlists bare lean
	@$(call TIMED,tests) $(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory signoff

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Each writes its results, misses too, into doc/ and exits 1 on a failed run.

NETLIST ?= layout

crossings: netlists bare lean
	$(PYTHON) tools/crossings.py --jobs $(JOBS) --netlist $(NETLIST)

mismatch: netlists bare lean
	$(PYTHON) tools/mismatch.py --samples 200 --jobs $(JOBS)

compare: netlists bare lean
	$(PYTHON) tools/compare.py --jobs $(JOBS)

# Model curves from the model bench's parameter files at the four corners, on
# the lean drawn core, two corners at a time.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_RUNS    := $(MODEL_CORNERS:%=build/model/%.done)

build/model/%.done: $(NETLISTS) $(BARE) $(LEAN) $(wildcard model/*.py model/decks/*.sp)
	signoff sim signoff/channel.toml model --corner $* --samples 0 --out build/model/$*
	test -f build/model/$*/spec/model/$*/parameters.json
	touch $@

model-curves:
	$(MAKE) -j 2 $(MODEL_RUNS)
	$(PYTHON) -m model.curves $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner)) \
	    --out doc/plots --record doc/model_curves.rst

# Error budget from measured lines: the noise and linearity benches at the
# four corners, the model bench's parameter files, 200 fixed seeds of each
# block offset deck and the 200-sample offset record, two runs at a time.
BUDGET_CORNERS := tt,ss_hot,ss_cold,ff_cold
BUDGET_BENCHES := build/budget/noise.done build/budget/linearity.done

build/budget/%.done: $(NETLISTS) $(BARE) $(LEAN)
	signoff sim signoff/channel.toml $* --corner $(BUDGET_CORNERS) --samples 0 --out build/budget/$* -j 2
	touch $@

budget: netlists bare lean
	$(MAKE) -j 2 $(MODEL_RUNS)
	$(MAKE) $(BUDGET_BENCHES)
	$(PYTHON) tools/budget.py --seeds 200 --jobs 2

clean:
	rm -rf build
