CONFIG := signoff/louram.toml
PYTHON ?= python3

.PHONY: all checker test unit stim layout signoff pending

all: checker

# Checkerboard on the whole macro at the typical corner
checker:
	signoff sim $(CONFIG) checker --corner tt

stim:
	$(PYTHON) -m measure.stimulus

# The slice and the cell tile, from the kit's PCells, into build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lou_slice.py

unit:
	$(PYTHON) -m pytest -q tests

# signoff runs every configuration; the pending list is printed whatever it says
test: unit layout
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
