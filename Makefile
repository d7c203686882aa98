# modulus-harbor

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/pll.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test loop loop-behavioural signoff layout layout-plot prescaler-speed clean \
  flow flow-plot datasheet plots crossings refbuf lock-point-spread

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 now and then without a settings folder, so make it first
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $< >/dev/null
	@test -s $@
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $@

test: netlists
	$(PYTHON) -m pytest -q tests

LOOP_RUN := build/signoff/pll.sim.loop/spec/loop/tt

loop: netlists layout
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/settle/settle.txt build/lock_transient_tt.png \
	  --title "settling run at tt: transistor PFD, pump, filter and bias"

# every configuration, each run to its end, then the worst status
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=$$?; \
	done; exit $$status

# prescaler layout from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

layout: build/layout/prescaler.gds

build/layout/prescaler.gds: layout/prescaler.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/prescaler.log 2>&1
	@grep '^prescaler:' build/layout/prescaler.log
	@test -s $@

# doc/img/prescaler_layout.png is written by tools/plot_layout.py with KLayout's Python module
layout-plot: build/layout/prescaler.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/img/prescaler_layout.png --width 1400

# logic through OpenROAD-flow-scripts, then the kit's DRC and LVS, all under build/flow
LOGIC_GDS := build/flow/results/ihp-sg13g2/pll_logic/base/6_final.gds

flow:
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) flow/logic_flow.py

# doc/img/logic_layout.png is written by tools/plot_layout.py from the routed logic
flow-plot:
	@test -s $(LOGIC_GDS) || $(MAKE) flow
	$(PYTHON_EXE) tools/plot_layout.py $(LOGIC_GDS) doc/img/logic_layout.png --width 700

# each block's shortest bench at the four corner crossings, outside CI, every bench run to its end
CROSSINGS := slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives
CROSS_BENCHES ?= coil vco bias buffer refbuf pump pump_loop lockdet lockdet_slide prescaler prescaler_order divider
crossings: netlists layout
	@status=0; for bench in $(CROSS_BENCHES); do \
	  echo "== $$bench at the crossings"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/cross-$$bench || status=$$?; \
	done; exit $$status

# reference receiver beside retime at the three corners, outside CI, since no row reads it
refbuf: netlists
	signoff sim $(CONFIG) refbuf --corner tt,slow,fast -j 2 --out build/refbuf

# lock point's slope over ten fixed-seed mismatch samples at slow, outside CI, since no row reads
# it; the model bench at slow gives the lock voltage and the loop that turns each slope into supply_dj
SPREAD := benches/lock_point.toml
SPREAD_MODEL := build/lock-point-model/spec/model_serial/slow/command.log

$(SPREAD_MODEL): $(NETLISTS) build/layout/prescaler.gds
	signoff sim $(SPREAD) model_serial --corner slow -j 1 --out build/lock-point-model || { rm -f $@; exit 1; }

lock-point-spread: $(SPREAD_MODEL)
	vlock=$$(sed -n 's/^fit_lock_vctrl_v = //p' $(SPREAD_MODEL)); test -n "$$vlock" && \
	signoff sim $(SPREAD) lock_point --corner slow --samples 10 -j 1 --at vlock=$$vlock --out build/lock-point-spread
	$(PYTHON) tools/lock_point_spread.py build/lock-point-spread --samples 10 --model $(SPREAD_MODEL)

# input frequency sweep of the prescaler at slow, extracted and schematic, outside CI
SPEED := benches/prescaler_speed.toml
prescaler-speed: netlists layout
	signoff sim $(SPEED) prescaler_speed --corner slow -j 1 --out build/speed-extracted
	signoff sim $(SPEED) prescaler_speed --corner slow -j 1 --schematic --out build/speed-schematic

# datasheet from the sign-off tables of a run in build/signoff, with the rows measured after that run
# from doc/datasheet.later.toml (refused for any other run)
RUN ?= clean-clone CI run of ee045a1, 2026-12-24

datasheet:
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --build build/signoff

# plots from a run's bench folders (tt oscillator, loop and model) and the layouts
VCO_RUN ?= build/signoff/pll/spec/vco/tt
SETTLE ?= build/signoff/pll/spec/loop/tt/settle/settle.txt
MODEL_RUN ?= build/signoff/pll/spec/model/tt

plots: build/layout/prescaler.gds
	$(PYTHON) tools/plot_tuning.py $(VCO_RUN) doc/img/tuning_tt.png --vdd 1.2 \
	  --title "oscillator bands at tt, 1.2 V, schematic"
	$(PYTHON) tools/plot_lock.py $(SETTLE) doc/img/lock_transient.png --cold-start $(MODEL_RUN)
	$(PYTHON) tools/plot_noise.py $(MODEL_RUN) doc/img/phase_noise.png
	$(PYTHON_EXE) tools/plot_layout.py build/layout/prescaler.gds doc/img/prescaler_layout.png --width 1000
	@if [ -f $(LOGIC_GDS) ]; then \
	  $(PYTHON_EXE) tools/plot_layout.py $(LOGIC_GDS) doc/img/logic_layout.png --width 700; \
	else echo "plots: $(LOGIC_GDS) is not built, so the logic's layout is left out"; fi

clean:
	rm -rf build

# behavioural loop, a development bench outside sign-off
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
loop-behavioural: build/netlist/lf.spice
	@mkdir -p build/loop_behavioural
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/loop_behavioural/
	{ echo '* loop on behavioural blocks, typical corner'; \
	  for lib in cornerMOSlv.lib:mos_tt cornerRES.lib:res_typ cornerCAP.lib:cap_typ; do \
	    echo ".lib $(MODELS)/$${lib%%:*} $${lib##*:}"; done; \
	  echo '.include $(CURDIR)/build/netlist/lf.spice'; \
	  tail -n +2 benches/loop_behavioural.sp; } > build/loop_behavioural/run.sp
	cd build/loop_behavioural && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m benches.measure loop --file build/loop_behavioural/loop.txt --vdd 1.2
