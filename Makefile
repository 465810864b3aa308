PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test track signoff gmid clean

all: rtl

-include rtl/rtl.mk

test: all
	$(PYTHON) -m pytest -q tests

track: all
	$(SIGNOFF) sim signoff/rovtrack.toml track --corner tt --samples 0 --out build/track
	grep -h -E '^(trace|checkpoint|kick|err_lsb|track_lsb_mv)' build/track/spec/track/tt/post.log

signoff: all
	$(SIGNOFF) run signoff/rovtrack.toml

gmid:
	$(PYTHON) tools/gmid.py build

clean:
	rm -rf build

# DRAWN COMPARATOR CORE
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout layout-png
layout: build/gds/cmp_core.gds
build/gds/cmp_core.gds: layout/cmp_core.py
	$(PYTHON_EXE) -c 'import gdstk' 2>/dev/null || $(PYTHON_EXE) -m pip install -q gdstk
	$(PYTHON_EXE) layout/cmp_core.py
layout-png: build/gds/cmp_core.gds
	$(PYTHON_EXE) layout/plot.py
