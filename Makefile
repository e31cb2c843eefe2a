PYTHON ?= python3
CONFIG := signoff/okatank.toml
B ?= ac
C ?= tt

.PHONY: test unit signoff chain bench gmid clean

# the test command: bench proofs, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the main job: the whole chain's transient at the typical corner
chain:
	signoff sim $(CONFIG) chain --corner tt

# one bench at one corner: make bench B=ac C=ss_hot
bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

gmid:
	$(PYTHON) tools/gmid.py --corner tt
	$(PYTHON) tools/gmid.py --corner ss --vdd 1.62
	$(PYTHON) tools/gmid.py --corner ff --vdd 1.98

clean:
	rm -rf build
