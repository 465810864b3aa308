PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test track signoff gmid clean

all: rtl

-include rtl/rtl.mk

test: all
	$(PYTHON) -m pytest -q tests

track: all
	$(SIGNOFF) sim signoff/rovtrack.toml track --corner tt

signoff: all
	$(SIGNOFF) run signoff/rovtrack.toml

gmid:
	$(PYTHON) tools/gmid.py build

clean:
	rm -rf build
