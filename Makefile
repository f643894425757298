# ----------------------------------------------------------------------------
# Makefile : build, simulate and sign off the modulator
# ----------------------------------------------------------------------------

PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/$(PDK)
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
BUILD      := build
CONFIG     := signoff/modulator.toml

export PDK PDK_ROOT

# leaf cells drawn in xschem
LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists control gates layout tone test signoff dnl clean

all: netlists control gates layout

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a private HOME folder, and undo in memory when runs overlap
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x \
	    --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) $(notdir $<) > $(abspath $(@D))/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat $(@D)/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

# drawn analog cells, written by Magic into build/layout
layout:
	sh layout/run.sh

# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------

STDCELL    := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONTROL    := $(BUILD)/control

control: $(CONTROL)/control.vvp

gates: $(CONTROL)/control_gates.v $(CONTROL)/control_gates.spice

$(CONTROL)/control.vvp: rtl/control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(CONTROL)/control_gates.v $(CONTROL)/control_gates.json &: rtl/control.sv flow/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) BUILD=$(CONTROL) yosys -q -l $(CONTROL)/synth.log -c flow/synth.tcl

$(CONTROL)/control_gates.spice: $(CONTROL)/control_gates.json flow/gates_spice.py
	python3 flow/gates_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Python packages of the measurement scripts and tests
# ----------------------------------------------------------------------------

PYTHON     ?= python3
DEPS_STAMP := $(BUILD)/deps.stamp

$(DEPS_STAMP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Main job, tests and sign-off
# ----------------------------------------------------------------------------

TONE_RUN := $(BUILD)/signoff/modulator.sim.tone/spec/tone/tt

# whole modulator converting the -6 dBFS tone at tt, with its spectrum
tone: all $(DEPS_STAMP)
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) benches/plot_tone.py $(TONE_RUN)/dout.txt $(BUILD)/tone_spectrum.png

test: $(DEPS_STAMP)
	$(PYTHON) -m pytest -q

signoff: all $(DEPS_STAMP)
	signoff run $(CONFIG)

# quantizer DNL under mismatch, ten samples at tt, outside CI (about 15 min
# of a core a sample)
dnl: all $(DEPS_STAMP)
	signoff sim benches/dnl.toml dnl --corner tt --samples 10
