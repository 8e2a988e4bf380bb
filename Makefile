PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2
CONFIGS := prims_sky130 prims_sg13g2 bor33_sky130 bor33_sg13g2
GDS := build/sky130/gds

.PHONY: all gds views sizing layout-checks test signoff pending check clean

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

layout-checks: gds
	$(PY) -m mound.checks centroid $(GDS)/bipolar_array.gds $(GDS)/bipolar_array_4x4.gds
	$(PY) -m mound.checks ring $(GDS)/bipolar_array.gds $(GDS)/bipolar_array_4x4.gds $(GDS)/guard_ring.gds
	$(PY) -m mound.checks pins $(GDS)/bipolar_array.gds $(GDS)/bipolar_array_4x4.gds $(GDS)/guard_ring.gds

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
