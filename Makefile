# ---------------------------------------------------------------------------
# Makefile  builds netlists, the sequencer and the sign-off runs
# ---------------------------------------------------------------------------

# The machine's environment names another kit in PDK, so it is overridden
PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD    := build
NETLISTS := $(BUILD)/netlists
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
KIT_XSCHEM := $(PDK_ROOT)/$(PDK)/libs.tech/xschem

.DELETE_ON_ERROR:

# Schematics
.PHONY: all netlists rtl test check channel clean
all: netlists rtl

netlists: $(CELLS:%=$(NETLISTS)/%.spice)

# The project's symbols are found relative to this file, so that a copy of
# the project with its build folder netlists its own cells.
$(BUILD)/xschemrc: $(KIT_XSCHEM)/xschemrc
	mkdir -p $(BUILD) $(HOME)/.xschem
	sed 's|\[file dirname \[info script\]\]|$(KIT_XSCHEM)|' $< > $@
	echo 'append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. xschem]]' >> $@

# xschem comments out the top .subckt; restore it so that the file can be
# included. A symbol that xschem cannot find leaves an IS MISSING line.
# A parent's netlist is remade when any cell changes, since xschem writes
# its subcells' ports into it.
$(NETLISTS)/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym $(BUILD)/xschemrc
	mkdir -p $(NETLISTS)
	rm -f $@
	xschem -n -s -q -x --rcfile $(BUILD)/xschemrc --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(NETLISTS) --netlist_filename $*.spice $(CURDIR)/$< > $(NETLISTS)/$*.log 2>&1
	! grep -i 'error' $(NETLISTS)/$*.log
	! grep -q 'IS MISSING' $@
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

# Tests and sign-off
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

test:
	python3 -m pytest -q tests

check: test
	status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# Main job: the whole-channel read at typical, with a plot
channel: netlists rtl layout
	signoff sim signoff/channel.toml channel --corner tt
	python3 -m readout.channel_post --folder $(BUILD)/signoff/channel.sim.channel/spec/channel/tt \
	    --plot $(BUILD)/channel_read.png

clean:
	rm -rf $(BUILD)

-include mk/*.mk
