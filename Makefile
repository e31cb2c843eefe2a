PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := signoff/core.toml signoff/buf.toml signoff/okatank.toml signoff/margins.toml
BLOCKS := okt_lna okt_gain okt_bias okt_core okt_buf
B ?= ac
C ?= tt

.PHONY: test unit signoff layout crossings characterise plots chain bench gmid clean

# the test command: bench proofs, the drawn core, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the core's blocks, the core that places them, then the buffer; a block whose script stops short
# leaves no cell behind, so the check below fails the build
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl </dev/null >build/layout/$$block.log 2>&1; \
	  test -f build/layout/$$block.mag || { echo "layout/$$block.tcl wrote no cell; see build/layout/$$block.log"; exit 1; }; \
	done

# the crossings of the specification's ranges, outside CI
crossings: layout
	signoff run signoff/crossings.toml; signoff run signoff/margins.toml; signoff run signoff/crossings_margins.toml; \
	  $(PYTHON) tools/crossings_table.py

# compression, supply gain, overload recovery, noise across the band and mismatch, outside CI
characterise: layout
	$(PYTHON) tools/characterise.py

# the datasheet's curves: the model bench at the five corners, each run folder kept, then the layout picture
PLOT_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
plots: layout
	rm -rf build/plots
	mkdir -p build/plots
	@for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/okatank.toml model --corner $$corner || exit 1; \
	  cp -r build/signoff/okatank.sim.model/spec/model/$$corner build/plots/$$corner; \
	done
	$(PYTHON) tools/plots.py
	signoff extract signoff/core.toml okt_core
	$(PYTHON) tools/layout_png.py okt_core

# the main job: the whole chain's transient at the typical corner
chain:
	signoff sim signoff/okatank.toml chain --corner tt

# one bench at one corner: make bench B=ac C=ss_hot
bench:
	signoff sim signoff/okatank.toml $(B) --corner $(C)

gmid:
	$(PYTHON) tools/gmid.py --corner tt
	$(PYTHON) tools/gmid.py --corner ss --vdd 1.62
	$(PYTHON) tools/gmid.py --corner ff --vdd 1.98

clean:
	rm -rf build
