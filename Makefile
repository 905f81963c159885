PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: setup typical test pytest signoff layout latchup layout-png cascode-f1 vpp-table vpp-ampm crossings margins datasheet clean

setup:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# Whole circuit at the typical corner: trim, then the six-level staircase. signoff sim
# prints every figure and exits non-zero while a printed row is unmet, so make then
# reports an error after the figures; signoff run judges the rows.
typical: setup layout
	signoff sim signoff/amiphase.toml staircase --corner tt

test: setup pytest latchup signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

# Each drawn cell by its own klayout.db script, layout/CELL.py; the GDS stays in build/. The
# kit's PCell library writes a fixed file name in the temporary folder at every KLayout start and
# removes it, so two builds side by side (fault builds) can break each other; every KLayout run
# gets a temporary folder of its own.
DRAWN := pa_core bias_dac vpp_gen
KLAYOUT := scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r
layout:
	mkdir -p build/gds
	for cell in $(DRAWN); do ( $(KLAYOUT) layout/$$cell.py; status=$$?; rm -rf $$scratch; exit $$status ) || exit 1; done

# Latch-up spacing (LU.b) of every part of the drawn cells' NMOS diffusion, which the kit's deck
# judges only shape by shape
latchup: layout
	$(PYTHON) layout/latchup.py $(DRAWN:%=build/gds/%.gds)

# doc/CELL_layout.png for each drawn cell is generated here and committed
layout-png: layout
	for cell in $(DRAWN); do ( $(KLAYOUT) layout/plot.py -rd cell=$$cell; status=$$?; rm -rf $$scratch; exit $$status ) || exit 1; done

# F1 cascode decision run, outside CI
cascode-f1:
	signoff sim signoff/amiphase.toml cascode_f1 --corner ss_cold,tt

# V_PP table from the model over the process, supply and temperature grid of
# bench/vpp_grid.toml; both generated files (the table and its runs) are committed
vpp-table: layout
	signoff sim bench/vpp_grid.toml model -j 6 --out build/vpp_table
	$(PYTHON) -m amiphase.vpp_table build/vpp_table

# AM-PM at every V_PP code, outside CI (runs/vpp_ampm.md)
vpp-ampm: layout
	signoff sim signoff/amiphase.toml vpp_ampm --corner tt,ss_cold,ff_cold -j 3 --out build/vpp_ampm

# Each block's shortest bench at every corner of bench/crossings.toml, and the trim with its
# V_PP alignment at sf, fs and ff_hot_high, outside CI. A failed run or a missed row is recorded in
# runs/crossings.md, so the sims' exit status is left to the script, which exits non-zero after
# writing the record while anything failed or missed.
CROSSINGS_BLOCKS := signoff sim bench/crossings.toml cascode_f1 dac_codes vpp_taps drain_z core_ratio attenuator \
  -j 4 --out build/crossings/blocks
CROSSINGS_TRIM := signoff sim bench/crossings.toml trim vpp_alignment \
  --corner sf,fs,ff_hot_high -j 4 --out build/crossings/trim

crossings: layout
	mkdir -p build/crossings
	echo '$(CROSSINGS_BLOCKS)' > build/crossings/blocks.log
	-$(CROSSINGS_BLOCKS) >> build/crossings/blocks.log 2>&1
	echo '$(CROSSINGS_TRIM)' > build/crossings/trim.log
	-$(CROSSINGS_TRIM) >> build/crossings/trim.log 2>&1
	$(PYTHON) -m amiphase.crossings build/crossings/blocks.log build/crossings/trim.log

# Margin cases on the extracted core, outside CI (runs/mismatch.md, runs/ampm/tolerance.md,
# runs/ampm/attenuator.md): ten mismatch samples at ff_cold and ss_hot with the trim in each, the
# codes one step either way, the gate termination moved and the attenuator states beside the
# model. That is 41 staircases and one model run, about 80 CPU-minutes or half an hour on three
# cores. signoff sim exits non-zero on the rows still pending at ss_hot, so its status is left to
# the script, which fails on any run that printed no figures.
MARGIN_STEPS := staircase_bias_down staircase_bias_down_raised staircase_bias_up staircase_vpp_down staircase_vpp_up
MARGIN_FF_COLD := $(MARGIN_STEPS) staircase_trapr_low staircase_trapr_high staircase_trapc_low \
  staircase_trapc_high staircase_kgate_low staircase_kgate_high staircase_att1 staircase_att2 staircase_att3
margins: setup layout
	-signoff sim signoff/amiphase.toml staircase --corner ff_cold --samples 10 -j 3 --out build/margins/mismatch_ff_cold
	-signoff sim signoff/amiphase.toml staircase --corner ss_hot --samples 10 -j 3 --out build/margins/mismatch_ss_hot
	-signoff sim signoff/amiphase.toml $(MARGIN_FF_COLD) --corner ff_cold -j 3 --out build/margins/cases_ff_cold
	-signoff sim signoff/amiphase.toml $(MARGIN_STEPS) --corner ss_hot -j 3 --out build/margins/cases_ss_hot
	-signoff sim signoff/amiphase.toml model --corner ff_cold --out build/margins/model_ff_cold
	$(PYTHON) -m amiphase.margins build/margins --commit $(COMMIT)

# Datasheet plots and its list of figures not met, outside CI. The staircase, the model and the
# S-parameters come from a sign-off run (SIGNOFF_RUN, the --out folder of signoff run
# signoff/amiphase.toml, made at COMMIT), and the model over the supply and temperature grid of
# bench/datasheet.toml from its own run here. The PNG files in doc/datasheet/ and the not-met
# section of doc/datasheet.md are generated here and committed.
SIGNOFF_RUN ?= build/signoff/amiphase
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet: setup layout
	signoff sim bench/datasheet.toml model -j 4 --out build/datasheet/grid
	$(PYTHON) -m amiphase.datasheet $(SIGNOFF_RUN) build/datasheet/grid --commit $(COMMIT)

clean:
	rm -rf build tests/cases/out
