PYTHON ?= /usr/bin/python3
VENV := $(CURDIR)/.venv
CONFIG := signoff/receiver.toml
CORES := lna_core mixer_core ifbuf_core bias_core
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# signoff runs the post scripts with this PATH, so they see the venv's python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: setup run test pytest layout extract layout-png signoff bench clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

run: setup extract
	signoff sim $(CONFIG) rx --corner tt

test: pytest signoff

# each core's GDS, drawn by its script from the kit's PCells
layout: $(CORES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/layout
	klayout -zz -rd output=$@ -r $<

# the drawn cores' netlists that every bench includes
extract: $(CORES:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds circuits/%.sp
	signoff extract signoff/$*.toml $*

# the committed pictures of the drawn cores
layout-png: $(CORES:%=doc/layout/%.png)

doc/layout/%.png: build/layout/%.gds layout/snapshot.py
	@mkdir -p doc/layout
	klayout -zz -rd gds=$< -rd png=$@ -r layout/snapshot.py

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup extract
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(CORES:%=signoff/%.toml) $(CONFIG); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# one bench at one corner while designing: make bench BENCH=lna CORNER=tt
BENCH ?= lna
CORNER ?= tt
bench: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
