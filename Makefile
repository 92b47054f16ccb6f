export PDK := ihp-sg13g2

CELLS = cp_bias cp_phasegen cp_rail cp_driver cp_driver_aux cp_core cp_divider cp_comparator cp_discharge
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists clean tt test crossings

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: schematic/%.sch xschemrc
	@mkdir -p build/xschem
	xschem --rcfile xschemrc --preinit 'set top_is_subckt 1' -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@

tt: netlists
	signoff sim signoff/lunboost.toml rise --corner tt

test: netlists
	python3 -m pytest -q tests
	signoff run signoff/lunboost.toml

CROSSING_BENCHES = startup rail timing discharge comparator stage
CROSSING_CORNERS = slow_hot fast_cold slow_bcs fast_wcs

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	@grep -h "^row \|^[a-z]* [a-z_]*:" $^

build/crossings/%.log: netlists
	@mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim sweeps/crossings.toml $* --corner $$corner || echo "$* $$corner: run failed"; \
	done > $@ 2>&1

clean:
	rm -rf build
