PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2
CONFIGS := prims_sky130 prims_sg13g2 bor33_sky130 bor33_sg13g2
GDS := build/sky130/gds

.PHONY: all gds views sizing bor33-doc kick mismatch core-mc standins ledger pictures layout-checks test signoff pending check clean

all: gds

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print('\n'.join(p['dependencies'] + p['optional-dependencies']['test']))" > $(VENV)/requirements.txt
	$(PY) -m pip install -q --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

gds: $(VENV)/installed
	@for kit in $(KITS); do $(PY) -m mound.build $$kit || exit 1; done

# after a change to a generator, refresh the committed netlists and commit them
views: gds
	@for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/netlist/*.spice views/$$kit/; done

# sweeps each kit's bipolar in ngspice and writes the per-kit sizing data and doc/sizing.rst
sizing: $(VENV)/installed
	$(PY) -m mound.sizing --data mound/sizing/data --doc doc/sizing.rst

# device table and operating point of bor33 for doc/bor33.rst
# the corner tables read the figures of the last signoff runs of bor33 on each kit
bor33-doc: $(VENV)/installed
	$(PY) -m mound.blocks.report sky130 --out doc/bor33_sky130.rst
	$(PY) -m mound.blocks.report sky130 --values build/signoff/bor33_sky130/spec/values.csv \
	  --config signoff/bor33_sky130.toml --out doc/bor33_sky130_corners.rst
	$(PY) -m mound.blocks.report sg13g2 --values build/signoff/bor33_sg13g2/spec/values.csv \
	  --config signoff/bor33_sg13g2.toml --out doc/bor33_sg13g2_corners.rst

# charge kick of the hysteresis switch at TAP at three corners; a run of its own, outside make check
kick: $(VENV)/installed
	$(PY) -m mound.blocks.kick sky130 --corner tt --temperature 27
	$(PY) -m mound.blocks.kick sky130 --corner ss --temperature -40
	$(PY) -m mound.blocks.kick sky130 --corner ff --temperature 125

# trip sigma over five seed sets of 40 through signoff sim, and over 80 samples for each line of the mismatch budget
# alone, into doc/bor33_mismatch_KIT.rst; about 1.5 CPU hours on SKY130 and 6 on SG13G2
MISMATCH_WORKERS ?= 2
mismatch: gds
	@for kit in $(KITS); do \
	  $(PY) -m mound.blocks.mismatch $$kit --workers $(MISMATCH_WORKERS) --csv build/mismatch/$$kit.csv \
	    --doc doc/bor33_mismatch_$$kit.rst || exit 1; \
	done

# VREF sigma of the SG13G2 core alone around an ideal amplifier, seeds 1 to 40, about 20 s on one core
core-mc: $(VENV)/installed
	$(PY) -m studies.core_mc --samples 40

# the hold, ramp and drift benches on stand-in detectors that must pass and fail
standins:
	python3 tests/cases/standins/check_standins.py

# CPU seconds of the ngspice runs of the last signoff run of each configuration, into doc/cpu_ledger.rst
ledger: $(VENV)/installed
	$(PY) -m mound.ledger $(CONFIGS)

MATCHED := bipolar_array bipolar_array_4x4 bor33_pg_mirror bor33_nb_mirror bor33_comparator_load bor33_a1_load
PAIRS := bor33_a1_pair bor33_comparator_pair
RESISTORS := bor33_core_resistors bor33_divider
DRAWN := $(MATCHED) $(PAIRS) $(RESISTORS) guard_ring bor33_pg_cap bor33_o1_cap bor33_release_cap \
	bor33_trigger_cap bor33_startup_pullup

# a PNG picture of each cell that Primitives on SKY130 shows; the 16-tile array is left out for its file size,
# and the tall core resistors are drawn narrower
TALL := bor33_core_resistors
PICTURES := $(filter-out bipolar_array_4x4 $(TALL),$(DRAWN))
pictures: gds
	$(PY) -m mound.pictures $(PICTURES:%=$(GDS)/%.gds) --out doc/pictures
	$(PY) -m mound.pictures $(TALL:%=$(GDS)/%.gds) --width 300 --out doc/pictures
	$(PY) -m mound.pictures $(GDS)/routed_cell.gds --out doc/pictures

layout-checks: gds
	$(PY) -m mound.checks centroid $(MATCHED:%=$(GDS)/%.gds)
	$(PY) -m mound.checks centroid --dummy B --source S $(PAIRS:%=$(GDS)/%.gds)
	$(PY) -m mound.checks centroid $(RESISTORS:%=$(GDS)/%.gds)
	$(PY) -m mound.checks ring $(DRAWN:%=$(GDS)/%.gds)
	$(PY) -m mound.checks pins $(DRAWN:%=$(GDS)/%.gds)
	$(PY) -m mound.checks ring $(GDS)/routed_cell.gds
	$(PY) -m mound.checks pins $(GDS)/routed_cell.gds
	$(PY) -m mound.checks outline $(GDS)/routed_cell.gds
	$(PY) -m mound.checks report $(GDS)/routed_cell.gds
	signoff extract signoff/prims_sky130.toml routed_cell
	$(PY) -m mound.checks symmetric build/extracted/routed_cell.spice --nets OL OR

test: gds
	$(PY) -m pytest -q tests

# every configuration runs whole, even after one fails, so that all verdicts are printed
signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run signoff/$$config.toml || status=1; \
	  echo "== signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test layout-checks
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build/sky130 build/sg13g2 build/signoff
