# Capacitive-feedback TIA
PYTHON ?= python3
BENCH ?= pulse
CORNER ?= typical

.PHONY: all setup tables sim main test signoff ci clean

all: tables

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) tools/gmid.py

sim:
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER)

main:
	signoff sim signoff/tia.toml pulse --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/tia.toml

ci: tables test signoff

clean:
	rm -rf build
