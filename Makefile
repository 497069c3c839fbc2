SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# glibc hands freed memory back to the kernel and takes it again at every ngspice analysis,
# which costs a loop bench a quarter of its time in page faults, so the heap is kept
export GLIBC_TUNABLES := glibc.malloc.trim_threshold=2000000000:glibc.malloc.top_pad=268435456:glibc.malloc.mmap_threshold=2000000000

CELLS := bias input_stage summing_stage output_stage test_mux gain_network chopper_in chop_clock
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x
CONFIG := signoff/span.toml
# chopper_in places gate_driver, a symbol of this project's own
LOCAL_SYMBOLS := append XSCHEM_LIBRARY_PATH :[pwd]/xschem

CORNER ?= tt
VDD ?= 3.3
T ?= 27
TM ?= both

# every condition is checked before any target runs or empties anything; make itself drops a leading
# space, so a trailing one is dropped too, for all four alike
CONDITION_GOALS := gm-sweep testmode mc mc-testpin model-check offset-budget chop
override CORNER := $(strip $(CORNER))
override VDD := $(strip $(VDD))
override T := $(strip $(T))
override TM := $(strip $(TM))
quote = '$(subst ','\'',$(1))'
range_check = $(shell awk -v name=$(1) -v value=$(call quote,$(2)) -v low=$(3) -v high=$(4) -v unit=$(5) 'BEGIN { \
  if (value !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$$/) \
    printf "%s must be a number from %s to %s (%s), got \047%s\047", name, low, high, unit, value; \
  else if (value + 0 < low + 0 || value + 0 > high + 0) \
    printf "%s=%s is outside the specification\047s %s to %s %s", name, value, low, high, unit; \
  else printf "ok" }')
choice_check = $(if $(and $(filter 1,$(words $(2))),$(filter $(3),$(2))),ok,$(1) must be $(4), got '$(2)')
CORNERS_TEXT := tt, ss or ff
STATES_TEXT := both, nonly or ponly
ifneq ($(filter $(CONDITION_GOALS),$(MAKECMDGOALS)),)
  CORNER_CHECK := $(call choice_check,CORNER,$(CORNER),tt ss ff,$(CORNERS_TEXT))
  VDD_CHECK := $(call range_check,VDD,$(VDD),2.7,3.6,V)
  T_CHECK := $(call range_check,T,$(T),-40,125,C)
  $(if $(filter ok,$(CORNER_CHECK)),,$(error $(CORNER_CHECK)))
  $(if $(filter ok,$(VDD_CHECK)),,$(error $(or $(VDD_CHECK),VDD could not be checked because awk did not run)))
  $(if $(filter ok,$(T_CHECK)),,$(error $(or $(T_CHECK),T could not be checked because awk did not run)))
endif
ifneq ($(filter testmode,$(MAKECMDGOALS)),)
  TM_CHECK := $(call choice_check,TM,$(TM),both nonly ponly,$(STATES_TEXT))
  $(if $(filter ok,$(TM_CHECK)),,$(error $(TM_CHECK)))
endif

# process letter to the configuration's corner of that process; VDD and T then override its supply and temperature
CORNER_NAME = $(if $(filter tt,$(CORNER)),typical,$(if $(filter ss,$(CORNER)),slow_cold,$(if $(filter ff,$(CORNER)),fast_cold,$(error CORNER must be $(CORNERS_TEXT), got '$(CORNER)'))))
STATE_tm = $(if $(filter both,$(TM)),1,$(if $(filter nonly,$(TM)),2,$(if $(filter ponly,$(TM)),3,$(error TM must be $(STATES_TEXT), got '$(TM)'))))
AT = --corner $(CORNER_NAME) --at vdd=$(VDD) --at temp=$(T)
SIM_FOLDER = build/signoff/span.sim

# signoff names a run by its corner even away from that corner's supply and temperature
CONDITIONS = $(CORNER), $(VDD) V, $(T) C
SAY_CONDITIONS = @echo "$@ at $(CONDITIONS) (signoff's corner $(CORNER_NAME) at that supply and temperature)"

.PHONY: all setup netlist test gm-sweep testmode chop mc mc-testpin logic-sim logic-flow layout layout-figure drc lvs pex model-check offset-budget datasheet clean

all: netlist

# pip runs once, and again only when requirements.txt changes
SETUP := build/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	python3 -m pip install --quiet -r requirements.txt
	@mkdir -p $(@D)
	touch $@

# gate_driver is netlisted inside chopper_in, not as a cell of its own
build/netlist/chopper_in.spice build/netlist/chopper_in.lvs.spice: xschem/gate_driver.sch xschem/gate_driver.sym

netlist: $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%.lvs.spice) build/netlist/pins.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist --tcl 'set top_is_subckt 1; set undo_type memory; $(LOCAL_SYMBOLS)' $<
	@test -s $@

build/netlist/pins.spice: $(CELLS:%=build/netlist/%.spice) benches/span_probe.spice benches/pins.py
	python3 benches/pins.py write build/netlist

build/netlist/%.lvs.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.lvs.spice --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory; $(LOCAL_SYMBOLS)' $<
	@test -s $@

test: $(SETUP) netlist layout
	python3 -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# the figures, limits, verdicts and plot come whatever signoff's status, and the target then exits with it,
# or fails if the script does; the bench's folder and plot go first, so a run that wrote nothing plots nothing
SHOW_THEN_EXIT = status=$$?; $(1) || status=1; exit $$status

GM_PLOT = build/gm-sweep-$(CORNER)-$(VDD)V-$(T)C.png

gm-sweep: $(SETUP) netlist layout
	$(SAY_CONDITIONS)
	rm -rf $(SIM_FOLDER).gmt $(GM_PLOT)
	signoff sim $(CONFIG) gmt $(AT); \
	  $(call SHOW_THEN_EXIT,python3 benches/plot_gmt.py $(SIM_FOLDER).gmt/spec/gmt $(GM_PLOT))

testmode: $(SETUP) netlist layout
	$(SAY_CONDITIONS)
	rm -rf $(SIM_FOLDER).testpin
	signoff sim $(CONFIG) testpin $(AT); \
	  $(call SHOW_THEN_EXIT,python3 benches/show_state.py $(SIM_FOLDER).testpin/spec/testpin $(STATE_tm))

CHOP_PLOT = build/chop-$(CORNER)-$(VDD)V-$(T)C.png

chop: $(SETUP) netlist layout
	$(SAY_CONDITIONS)
	rm -rf $(SIM_FOLDER).chop $(CHOP_PLOT)
	signoff sim $(CONFIG) chop $(AT) --samples 0; \
	  $(call SHOW_THEN_EXIT,python3 benches/show_chop.py $(SIM_FOLDER).chop/spec/chop $(CHOP_PLOT))

# signoff prints nothing until the last sample, so the sample count goes to stderr as they finish
SAMPLES := 40
WATCH = python3 benches/watch_samples.py $(SIM_FOLDER).$(1)/spec/$(1) $(SAMPLES) "$(1) at $(CONDITIONS)" --

mc: $(SETUP) netlist layout
	$(SAY_CONDITIONS)
	$(call WATCH,mc) signoff sim $(CONFIG) mc $(AT) --samples $(SAMPLES)

mc-testpin: $(SETUP) netlist layout
	@mkdir -p doc/records
	{ echo "make mc-testpin at $(CONDITIONS) (signoff's corner $(CORNER_NAME) at that supply and temperature)," \
	    "run on $$(date -u +%F)"; \
	  $(call WATCH,testpin) signoff sim $(CONFIG) testpin $(AT) --samples $(SAMPLES); } \
	  | tee doc/records/mc-testpin-$(CORNER)-$(VDD)V-$(T)C.txt

# the benches' own logs follow signoff's figures; the target keeps signoff's exit status
LOGIC_RUN = $(SIM_FOLDER).logic_sim/spec/logic_sim/typical

logic-sim:
	signoff sim $(CONFIG) logic_sim; status=$$?; \
	  for log in $(LOGIC_RUN)/tm_decode_tb.log $(LOGIC_RUN)/tm_reset_tb.log; do \
	    if [ -f $$log ]; then echo "== $$log"; cat $$log; fi; done; \
	  exit $$status

logic-flow:
	signoff sim $(CONFIG) logic_flow
	cat $(SIM_FOLDER).logic_flow/spec/logic_flow/typical/command.log

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_CONFIG := signoff/input_stage.toml

layout: build/layout/input_stage.gds

# magic exits 0 after a script error, so its log is read
build/layout/input_stage.gds: layout/input_stage.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/input_stage.tcl < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || ! test -s $@ -a -s build/layout/input_stage.mag; then \
	  grep -A3 "^Error" build/layout/magic.log; rm -f $@; exit 1; fi

# the figure needs KLayout's Python module, which $(PYTHON_EXE) has here
layout-figure: build/layout/input_stage.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/figures/input_stage_layout.png

# each check keeps its own record, and build/signoff/input_stage keeps the last full run for the datasheet
CHECKS := build/checks
SHOW_CHECKS := python3 layout/show_checks.py

drc: build/layout/input_stage.gds
	rm -rf $(CHECKS)/drc
	signoff run $(LAYOUT_CONFIG) --only drc --out $(CHECKS)/drc; status=$$?; \
	  $(SHOW_CHECKS) drc $(CHECKS)/drc && echo "record: $(CHECKS)/drc" && exit $$status

lvs: netlist build/layout/input_stage.gds
	rm -rf $(CHECKS)/lvs
	signoff run $(LAYOUT_CONFIG) --only lvs --out $(CHECKS)/lvs; status=$$?; \
	  $(SHOW_CHECKS) lvs $(CHECKS)/lvs && echo "record: $(CHECKS)/lvs" && exit $$status

pex: netlist build/layout/input_stage.gds
	rm -f build/extracted/input_stage.spice
	signoff extract $(LAYOUT_CONFIG) input_stage --out $(CHECKS)/pex --to build/extracted; status=$$?; \
	  $(SHOW_CHECKS) pex build/extracted/input_stage.spice && exit $$status

model-check: $(SETUP) netlist layout
	$(SAY_CONDITIONS)
	rm -rf $(SIM_FOLDER).model
	signoff sim $(CONFIG) model $(AT); \
	  $(call SHOW_THEN_EXIT,python3 benches/show_model.py $(SIM_FOLDER).model/spec/model)

# the table follows signoff's figures, and the target keeps signoff's exit status
offset-budget: $(SETUP) netlist layout
	$(SAY_CONDITIONS)
	rm -rf $(SIM_FOLDER).offset_budget
	signoff sim $(CONFIG) offset_budget $(AT); status=$$?; \
	  tables=$$(ls $(SIM_FOLDER).offset_budget/spec/offset_budget/*/offset_budget.txt 2>/dev/null); \
	  if [ $$(echo "$$tables" | grep -c .) -ne 1 ]; then echo "offset-budget: no single budget table was written"; exit 1; fi; \
	  cat $$tables; exit $$status

# doc/datasheet.rst, written whole from doc/datasheet_template.rst and the last signoff run in build/signoff
datasheet: $(SETUP)
	python3 doc/datasheet.py

clean:
	rm -rf build spec
