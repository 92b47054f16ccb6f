export PDK := ihp-sg13g2

CELLS = cp_bias cp_phasegen cp_rail cp_driver cp_driver_aux cp_core cp_divider cp_comparator cp_discharge
NETLISTS = $(CELLS:%=build/xschem/%.spice)

PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout plot rule-check clean tt test crossings tolerance model-fault sequencer flow cosim cosim-demo plots plots-signoff plots-rise plots-regulation plots-stress

all: netlists layout

netlists: $(NETLISTS)

build/xschem/%.spice: schematic/%.sch xschemrc
	@mkdir -p build/xschem
	xschem --rcfile xschemrc --preinit 'set top_is_subckt 1' -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@

# the core layout, written by Magic from the Tcl script; the kit's generators add their device cells beside it
layout: build/layout/cp_core.gds

build/layout/cp_core.gds: layout/cp_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cp_core.tcl </dev/null >magic.log 2>&1
	@! grep -i "error" build/layout/magic.log
	@test -s $@

plot: doc/img/cp_core_layout.png

doc/img/cp_core_layout.png: build/layout/cp_core.gds layout/plot.py
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/plot.py $< $@

rule-check: build/layout/cp_core.gds
	$(PYTHON_EXE) layout/rule_check.py $<

tt: netlists layout cosim
	signoff sim signoff/lunboost.toml rise --corner tt

# the record of the sign-off run lets `make plots-signoff` draw the datasheet from it afterwards
test: netlists layout cosim
	python3 -m pytest -q tests
	$(PYTHON_EXE) layout/rule_check.py build/layout/cp_core.gds
	@mkdir -p build/plots
	status=0; \
	signoff run signoff/cp_core.toml || status=1; \
	printf 'commit %s\ncommand %s\n' "$$(git describe --always --dirty)" "signoff run signoff/lunboost.toml" > build/plots/signoff.run; \
	run=0; signoff run signoff/lunboost.toml || run=$$?; \
	echo "status $$run" >> build/plots/signoff.run; \
	[ $$run -eq 0 ] || status=1; \
	exit $$status

CROSSING_BENCHES = startup rail timing discharge comparator stage
CROSSING_CORNERS = slow_hot fast_cold slow_bcs fast_wcs

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	@grep -h "^row \|^[a-z]* [a-z_]*:" $^

build/crossings/%.log: netlists
	@mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim sweeps/crossings.toml $* --corner $$corner || echo "$* $$corner: run failed"; \
	done > $@ 2>&1

TOLERANCE_BENCHES = rise regulation unloaded stress reenable
TOLERANCE_CORNERS = tt slow fast

tolerance: $(TOLERANCE_BENCHES:%=build/tolerance/%.log)
	@grep -h "^row \|^[a-z]* [a-z_]*:" $^

build/tolerance/%.log: netlists
	@mkdir -p build/tolerance
	for corner in $(TOLERANCE_CORNERS); do \
	  signoff sim sweeps/tolerance.toml $* --corner $$corner || echo "$* $$corner: run failed"; \
	done > $@ 2>&1

# the model's planted divider fault, with the model bench run clean and faulty at 1.08 V
model-fault: netlists layout
	signoff run sweeps/model_fault.toml --only faults -j 3

# datasheet plots: each bench runs at its corners, and doc/plots.py reads its folder in build/signoff
PLOT_JOBS ?= 2
PLOT_FLAGS ?=
PLOT_CORNERS_rise = tt,slow,fast
PLOT_CORNERS_regulation = tt
PLOT_CORNERS_stress = tt,slow,fast

plots: plots-rise plots-regulation plots-stress

# every plot from the last `make test` run of this tree
plots-signoff:
	python3 doc/plots.py rise --run build/signoff/lunboost --corners $(PLOT_CORNERS_rise)
	python3 doc/plots.py regulation --run build/signoff/lunboost --corners $(PLOT_CORNERS_regulation)
	python3 doc/plots.py stress --run build/signoff/lunboost --corners $(PLOT_CORNERS_stress)
	@for corner in $$(echo $(PLOT_CORNERS_stress) | tr , ' '); do \
	  echo "$$corner:"; python3 doc/plots.py plates --run build/signoff/lunboost --corners $$corner; done

# the run's exit status is kept with its commit and command, and the caption reports a failed row
plots-rise plots-regulation plots-stress: plots-%: netlists layout cosim
	@mkdir -p build/plots
	command="signoff sim signoff/lunboost.toml $* --corner $(PLOT_CORNERS_$*) -j $(PLOT_JOBS) $(PLOT_FLAGS)"; \
	printf 'commit %s\ncommand %s\n' "$$(git describe --always --dirty)" "$$command" > build/plots/$*.run; \
	status=0; $$command > build/plots/$*.log 2>&1 || status=$$?; \
	echo "status $$status" >> build/plots/$*.run
	python3 doc/plots.py $* --corners $(PLOT_CORNERS_$*)
	@if [ $* = stress ]; then for corner in $$(echo $(PLOT_CORNERS_stress) | tr , ' '); do \
	  echo "$$corner:"; python3 doc/plots.py plates --corners $$corner; done; fi

sequencer:
	python3 benches/sequencer.py

flow:
	bash flow/run_flow.sh

# gate-level sequencer for d_cosim, from the flow's own synthesis
COSIM = build/cosim
GATES = $(COSIM)/gates/results/ihp-sg13g2/lunboost_seq/base/1_2_yosys.v
CELL_MODELS = $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

cosim: $(COSIM)/lunboost_seq_cosim.vvp

$(GATES): rtl/lunboost_seq.sv flow/config.mk flow/lunboost_seq.sdc flow/run_flow.sh
	FLOW_WORK=$(COSIM)/gates bash flow/run_flow.sh synth

$(COSIM)/lunboost_seq_cosim.vvp: $(GATES) spice/lunboost_seq_cosim.sv
	iverilog -g2012 -o $@ -s lunboost_seq_cosim $(CELL_MODELS) $(GATES) spice/lunboost_seq_cosim.sv

# the kit's .spiceinit beside the deck, with spice/ on the search path
cosim-demo: cosim
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(COSIM)/.spiceinit
	echo 'setcs sourcepath = ( $$sourcepath $(CURDIR)/spice )' >> $(COSIM)/.spiceinit
	cp benches/seq_cosim.sp $(COSIM)/
	cd $(COSIM) && ngspice -b seq_cosim.sp

clean:
	rm -rf build
