PYTHON ?= /usr/bin/python3
VENV := $(CURDIR)/.venv
CONFIG := signoff/receiver.toml

# signoff runs the post scripts with this PATH, so they see the venv's python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: setup run test pytest signoff bench clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

run: setup
	signoff sim $(CONFIG) rx --corner tt

test: pytest signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=lna CORNER=tt
BENCH ?= lna
CORNER ?= tt
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
