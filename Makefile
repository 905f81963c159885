PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical test pytest signoff cascode-f1 vpp-table clean

setup:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# whole circuit at the typical corner: trim, then the six-level staircase
typical: setup
	signoff sim signoff/amiphase.toml staircase --corner tt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

# F1 cascode decision run, outside CI
cascode-f1:
	signoff sim signoff/amiphase.toml cascode_f1 --corner ss_cold
	signoff sim signoff/amiphase.toml cascode_f1 --corner tt

clean:
	rm -rf build tests/cases/out

# V_PP table from block simulations at tt; the generated file is committed
vpp-table:
	signoff sim signoff/amiphase.toml vpp_table --corner tt
	cp build/signoff/amiphase.sim.vpp_table/spec/vpp_table/tt/vpp_table.csv amiphase/vpp_table.csv
