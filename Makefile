PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := signoff/bias.toml signoff/core.toml signoff/sk.toml signoff/buf.toml signoff/okatank.toml signoff/true.toml signoff/margins.toml
BLOCKS := okt_ref okt_leg okt_lna okt_gain okt_rcv okt_core okt_sk okt_buf
B ?= ac
C ?= tt

.PHONY: test unit signoff layout true rail crossings characterise plots chain bench gmid clean

# the test command: bench proofs, the drawn core, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout true
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the shared reference and one channel's legs, the core's blocks, the core that places them, then the
# filter and the buffer beside it; a block whose script stops short leaves no cell behind, so the check
# below fails the build
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl </dev/null >build/layout/$$block.log 2>&1; \
	  test -f build/layout/$$block.mag || { echo "layout/$$block.tcl wrote no cell; see build/layout/$$block.log"; exit 1; }; \
	done

# netlists with the MIMs' metal4-to-metal3 overlap taken out, which Magic counts twice:
# one word a drawn cell, CELL:its configuration
TRUE_CELLS := okt_ref:signoff/bias.toml okt_core:signoff/core.toml okt_sk:signoff/sk.toml okt_buf:signoff/buf.toml
true: layout
	rm -rf build/true
	mkdir -p build/true
	@for entry in $(TRUE_CELLS); do \
	  cell=$${entry%%:*}; config=$${entry#*:}; \
	  signoff extract $$config $$cell || exit 1; \
	  $(PYTHON) tools/true_netlist.py build/extracted/$$cell.spice build/true/$$cell.spice || exit 1; \
	done

# the core with its rails' resistance against capacitance alone, at tt and ss_hot, outside CI
rail: layout
	@for parasitics in rc c; do \
	  signoff sim -j 2 --samples 0 -D parasitics=$$parasitics --out build/rail/$$parasitics characterise/rail.toml core ac || exit 1; \
	done

# the crossings of the specification's ranges, outside CI
crossings: layout
	signoff run characterise/crossings.toml; signoff run signoff/margins.toml; signoff run characterise/crossings_margins.toml; \
	  $(PYTHON) tools/crossings_table.py

# compression, supply gain, overload recovery, noise across the band and mismatch, outside CI
characterise: layout
	$(PYTHON) tools/characterise.py

# the datasheet's curves: the model bench at the five corners, each run folder kept, then the layout
# pictures from the GDS that each extraction writes
PLOT_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
plots: true
	rm -rf build/plots
	mkdir -p build/plots
	@for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/okatank.toml model --corner $$corner || exit 1; \
	  cp -r build/signoff/okatank.sim.model/spec/model/$$corner build/plots/$$corner; \
	done
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/layout_png.py okt_core
	$(PYTHON) tools/layout_png.py okt_sk --width 900 --height 450
	signoff extract signoff/bias.toml okt_leg
	$(PYTHON) tools/layout_png.py okt_ref okt_leg --name okt_bias_pair --width 1200 --height 300
	$(PYTHON) tools/layout_png.py okt_ref okt_leg okt_core okt_sk okt_buf --name okatank_channel --width 1500 --height 450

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
