# Capacitive-feedback TIA
PYTHON ?= python3
BENCH ?= pulse
CORNER ?= typical

.PHONY: all setup tables sim main test signoff crossings check clean

all: tables

# install the Python packages the benches and tests use
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# build the gm/ID tables into build/gmid
tables:
	$(PYTHON) tools/gmid.py

# run one bench at one corner while designing
sim:
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER)

# run the pulse bench at typical, printing both transimpedances
main: setup
	signoff sim signoff/tia.toml pulse --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/tia.toml

# run ac10k, ac100k, dc and loop10k at the crossings of the ranges, outside CI
crossings:
	signoff run signoff/crossings.toml

# the project's test command
check: setup tables test signoff

clean:
	rm -rf build
