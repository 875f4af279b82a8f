# ---------------------------------------------------------------------------
# Makefile  olibuf build, benches and tests
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/olibuf.toml
CORNER  ?= tt
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3

BENCHES := function wakeup ac loadstep offset iq ipd handoff stability

.PHONY: all run test rtl gmid $(BENCHES) kicks pd_pulse overrange vout-sweep clean

all: rtl

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

rtl: build/rtl/olibuf_seq.vvp

build/rtl/olibuf_seq.vvp: rtl/olibuf_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

gmid:
	$(PYTHON) sizing/gmid.py

# ---------------------------------------------------------------------------
# Layout of the drawn leaf blocks, and their pictures in doc/
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
DRAWN    := olibuf_pass olibuf_outstage olibuf_r2rdet
GDS      := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout layout-png

layout: $(GDS)

$(GDS) &: layout/olibuf_layout.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/olibuf_layout.tcl </dev/null

layout-png: $(GDS)
	klayout -zz -r layout/olibuf_png.py -rd cells="$(DRAWN)"

# ---------------------------------------------------------------------------
# Main job: the whole buffer waking up and following IN at typical
# ---------------------------------------------------------------------------

run: rtl
	$(SIM) function --corner tt
	$(PYTHON) scripts/plot_function.py build/signoff/olibuf.sim.function/spec/function/tt/function.dat build/function_tt.png

# ---------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off run
# ---------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# One bench at one corner (make ac CORNER=ss_cold)
# ---------------------------------------------------------------------------

$(BENCHES): rtl
	$(SIM) $@ --corner $(CORNER)

# ---------------------------------------------------------------------------
# Recorded runs outside the locked rows
# ---------------------------------------------------------------------------

VOUT_STEPS := $(shell seq -s, 0.30 0.05 1.50)

kicks pd_pulse overrange: rtl
	mkdir -p records
	$(SIM) $@ --corner $(CORNER) | tee records/$@_$(CORNER).txt

vout-sweep: rtl
	mkdir -p records
	$(SIM) stability --corner $(CORNER) --at vout=$(VOUT_STEPS) | tee records/vout_sweep_$(CORNER).txt

clean:
	rm -rf build
