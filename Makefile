CONFIG := signoff/louram.toml
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all checker test unit stim layout pictures crossings shmoo setup-hold curves model-table flow signoff pending

all: checker

# Checkerboard on the whole macro at the typical corner
checker:
	signoff sim $(CONFIG) checker --corner tt

stim:
	$(PYTHON) -m measure.stimulus

# The slice and the cell tile, from the kit's PCells, into build/gds
# The kit's PCell library writes its preprocessed modules under one fixed name in the
# temporary folder and deletes them after use, so two builds at once (a fault's copy
# beside another) remove each other's files; each tree gets a folder of its own.
layout:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/build.py

# Pictures of the slice for the README and the datasheet, committed in doc/images
pictures: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/lou_slice.gds -rd png=doc/images/lou_slice.png -rd width=260
	klayout -zz -r layout/picture.py -rd gds=build/gds/lou_slice.gds -rd png=doc/images/lou_tiles.png -rd rows=4 -rd width=260

# The blocks' shortest benches at the corner crossings, outside CI (doc/notes/crossings.md)
CROSSINGS := ff_lv,ss_bcs,ff_wcs,ff_cold,sf_hv,fs_hv,tt_lv,tt_hv
crossings: layout
	signoff sim crossings/louram_crossings.toml snm write retention sense access sequence standby \
	  --corner $(CROSSINGS) -j 6 --out build/crossings

# DATASHEET CURVES
# Outside CI, on three cores. matplotlib is installed for the plots alone, into a
# virtual environment under build, the one that .ci/run makes for the tests.
PLOT_PYTHON := build/venv/bin/python
PLOTS := build/venv/matplotlib.done

$(PLOTS):
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib
	touch $@

shmoo: layout $(PLOTS)
	$(PLOT_PYTHON) -m sweeps.shmoo --jobs 3 --command "make shmoo"

setup-hold: layout
	$(PYTHON) -m sweeps.setup_hold --jobs 3 --command "make setup-hold"

curves: layout $(PLOTS)
	$(PLOT_PYTHON) -m sweeps.curves --jobs 3 --command "make curves"

# The model bench at every corner, outside CI, and the parameter table of the datasheet.
# Row model_typical_access holds at tt alone, so sim reports a miss at the other
# corners and its status is ignored; the table refuses a corner with a figure missing.
MODEL_CORNERS := tt,ss,ff,sf,fs
model-table: layout
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 3 --out build/model
	-signoff sim $(CONFIG) model --corner ss --at temp=125 --out build/model_ss_hot
	-signoff sim $(CONFIG) model --corner ff --at temp=-40 --out build/model_ff_cold
	$(PYTHON) -m sweeps.model_table doc/data/model_parameters.md build/model build/model_ss_hot build/model_ff_cold --command "make model-table"

# The self-test through the kit's OpenROAD flow, on three cores, into build/flow
flow:
	$(PYTHON) -m measure.flow --dir build/flow

unit:
	$(PYTHON) -m pytest -q tests

# signoff runs every configuration, the macro's first so that its checkerboards start
# the run; the pending list is printed whatever it says
CONFIGS := signoff/louram.toml $(filter-out signoff/louram.toml %.limits.toml,$(wildcard signoff/*.toml))

test: unit layout
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
