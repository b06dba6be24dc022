# kerfclk build: cell netlists, the loop bench and the tests
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PRESENT := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
CONFIG := signoff/kerfclk.toml

.PHONY: all setup cells models test loop signoff crossings ilfd-edges ilfd-push ilfd-paths synth clean
all: cells models

cells: $(patsubst %,build/cells/%.spice,$(PRESENT))

# xschem writes the top as a commented subcircuit, so the markers are restored here
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells/raw $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells/raw $<
	@if grep -q -i "IS MISSING" build/cells/raw/$*.spice; then echo "$<: missing symbols"; exit 1; fi
	@grep -q "^\*\*\.subckt $* " build/cells/raw/$*.spice || { echo "$<: no subcircuit written"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/cells/raw/$*.spice > $@

models: $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Python packages the benches and tests import
setup:
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install --quiet numpy pytest

test: setup all
	python3 -m pytest -q tests

# signoff sim prints the bench's lines only at its end, so its log is shown as each run ends
LOOP_OUT := build/loop
LOOP_LOG := $(LOOP_OUT)/spec/loop/typ/command.log
loop: setup all
	@rm -rf $(LOOP_OUT)
	@signoff sim $(CONFIG) loop --corner typ --out $(LOOP_OUT) > $(LOOP_OUT).summary 2>&1 & sim=$$!; \
	until [ -f $(LOOP_LOG) ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	[ -f $(LOOP_LOG) ] && tail -n +1 --pid=$$sim -f $(LOOP_LOG); \
	wait $$sim; status=$$?; echo; cat $(LOOP_OUT).summary; exit $$status

signoff: setup all
	signoff run $(CONFIG)

# each block's shortest bench beyond the signed-off corners, into doc/crossings.md; not run by CI
# (BENCHES="detector ilfd" runs those again and keeps the rest)
crossings: setup all
	python3 benches/crossings.py $(BENCHES)

# every ILFD code's lock edges at each corner, into doc/ilfd-edges.md; not run by CI
ilfd-edges: setup all
	python3 benches/ilfd_edges.py

# the trimmed ILFD code's supply pushing at each corner and both temperature ends, into doc/ilfd-push.md;
# not run by CI
ilfd-push: setup all
	python3 benches/ilfd_edges.py push

# the share of each ripple path in the ILFD's pushing at typ, into a section of doc/ilfd-push.md; not run by CI
ilfd-paths: setup all
	python3 benches/ilfd_edges.py paths

# the logic mapped to the typical standard-cell library, log in build/synth/yosys.log
synth:
	@mkdir -p build/synth
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/stdcell.lib
	yosys -q -l build/synth/yosys.log -s rtl/synth.ys

clean:
	rm -rf build
