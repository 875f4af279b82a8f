# ---------------------------------------------------------------------------
# Makefile  olibuf build, benches and tests
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/olibuf.toml
CONFIGS := signoff/olibuf.toml signoff/olibuf_crossed.toml signoff/olibuf_drawn.toml signoff/olibuf_own.toml
CORNER  ?= tt
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3

BENCHES := function wakeup ac loadstep offset iq ipd handoff stability model
LEVELED := loops op budget
PLAIN   := bias_tb ctl_tb precharge_tb seq_cosim_tb ota_tb r2rdet
BLOCKS  := $(LEVELED) $(PLAIN)
VOUT    ?= 0.9
CROSSED := sf_cold fs_cold ff_hot_low ss_cold_fast_passives

# the crossed corners live in their own configuration
SIMCONFIG = $(if $(filter $(CORNER),$(CROSSED)),signoff/olibuf_crossed.toml,$(CONFIG))

comma := ,
space := $(empty) $(empty)

.PHONY: all run test deps-run deps-test rtl gmid $(BENCHES) $(BLOCKS) track stability_closed seq flow kicks pd_pulse overrange vout-sweep mismatch crossed-blocks kick-train clean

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

.PHONY: layout layout-png pex

layout: $(GDS)

$(GDS) &: layout/olibuf_layout.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/olibuf_layout.tcl </dev/null

# Magic's extraction through the sign-off tool, then one device a group of
# parallel fingers
PEX := $(DRAWN:%=build/pex/%.spice)

pex: $(PEX)

$(PEX) &: $(GDS) cells/olibuf_pass.spice cells/olibuf_outstage.spice cells/olibuf_r2rdet.spice layout/merge_fingers.py
	mkdir -p build/pex
	signoff extract signoff/olibuf_drawn.toml $(DRAWN) -D pass_pex= -D outstage_pex= -D r2rdet_pex=
	for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice; done

layout-png: $(GDS)
	klayout -zz -r layout/olibuf_png.py -rd cells="$(DRAWN)"

# ---------------------------------------------------------------------------
# Main job: the whole buffer waking up and following IN at typical
# ---------------------------------------------------------------------------

# each command installs the Python packages that it uses
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check

deps-run:
	$(PIP) numpy matplotlib

# the datasheet script's tests draw their pictures with matplotlib
deps-test:
	$(PIP) pytest numpy matplotlib

run: deps-run rtl pex
	$(SIM) function --corner tt
	$(PYTHON) scripts/plot_function.py build/signoff/olibuf.sim.function/spec/function/tt/function.dat build/function_tt.png

# ---------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off run
# ---------------------------------------------------------------------------

# Every configuration runs, and the target fails if any of them failed.
test: deps-test rtl pex
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# One bench or block testbench at one corner (make ac CORNER=sf_cold)
# ---------------------------------------------------------------------------

$(BENCHES): rtl pex
	signoff sim $(SIMCONFIG) $@ --corner $(CORNER)

# the track row and its loads, and the loops broken with every other loop
# closed, live in the project's own configuration, which holds the locked
# and the crossed corners
track stability_closed: rtl pex
	signoff sim signoff/olibuf_own.toml $@ --corner $(CORNER)

# block testbenches probe devices by name, so they run on the schematics
$(PLAIN): rtl
	signoff sim $(SIMCONFIG) $@ --corner $(CORNER) --schematic

$(LEVELED): rtl
	signoff sim $(SIMCONFIG) $@ --corner $(CORNER) --schematic --at vout=$(VOUT)

# ---------------------------------------------------------------------------
# Sequencer: testbench and reset test in Icarus, then the OpenROAD flow
# ---------------------------------------------------------------------------

# both run once, whatever CORNER says
seq flow:
	$(SIM) $@

# ---------------------------------------------------------------------------
# Recorded runs outside the locked rows
# ---------------------------------------------------------------------------

VOUT_STEPS := $(shell seq -s, 0.30 0.05 1.50)

kicks pd_pulse overrange: rtl pex
	mkdir -p records
	$(SIM) $@ --corner $(CORNER) | tee records/$@_$(CORNER).txt

vout-sweep: rtl pex
	mkdir -p records
	$(SIM) stability --corner $(CORNER) --at vout=$(VOUT_STEPS) | tee records/vout_sweep_$(CORNER).txt

# mismatch, 10 fixed-seed samples: hand-off and offset at the crossed cold
# corners, wake-up at ss_cold and tt, each sample's figures listed after
# the summary
mismatch: rtl pex
	mkdir -p records
	signoff sim signoff/olibuf_crossed.toml handoff offset --corner sf_cold,fs_cold --samples 10 \
	  --out build/signoff/mismatch_crossed | tee records/mismatch_crossed.txt
	grep -H '^margin_mv\|^max_abs_mv' build/signoff/mismatch_crossed/spec/*/*_sample_*/post.log \
	  | sed 's|build/signoff/mismatch_crossed/spec/||; s|/post.log:| |' >> records/mismatch_crossed.txt
	signoff sim $(CONFIG) wakeup --corner ss_cold,tt --samples 10 \
	  --out build/signoff/mismatch_wakeup | tee records/mismatch_wakeup.txt
	grep -H '^settle\|^overshoot\|^pre_error' build/signoff/mismatch_wakeup/spec/*/*_sample_*/post.log \
	  | sed 's|build/signoff/mismatch_wakeup/spec/||; s|/post.log:| |' >> records/mismatch_wakeup.txt

# the shortest testbench of each block once at each crossed corner, the
# whole buffer's operating point at three levels
crossed-blocks: rtl pex
	mkdir -p records
	signoff sim signoff/olibuf_crossed.toml $(PLAIN) --corner $(subst $(space),$(comma),$(CROSSED)) \
	  --schematic --out build/signoff/crossed_blocks | tee records/crossed_blocks.txt
	signoff sim signoff/olibuf_crossed.toml op --corner $(subst $(space),$(comma),$(CROSSED)) \
	  --schematic --at vout=0.3,0.9,1.3 --out build/signoff/crossed_op | tee -a records/crossed_blocks.txt

# the SAR kick train and AVDD ripple for 10 us on transistors at tt, beside
# the model's prediction of the same span (kicks and ripple only, without
# offset and noise), for the datasheet
kick-train: rtl pex
	signoff sim $(CONFIG) kick_train --corner tt --out build/signoff/kick_train
	mkdir -p build/datasheet
	cp build/signoff/kick_train/spec/kick_train/tt/kick_train.csv build/signoff/kick_train/spec/kick_train/tt/cells.spice \
	  build/datasheet/

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Datasheet: curves from fresh runs, tables from a sign-off run
# ---------------------------------------------------------------------------

DATASHEET   := build/datasheet
DS_SIM      := signoff sim $(CONFIG) -j 2
DS_CORNERS  := tt,ss_cold,ss_hot,ff_cold,ff_hot
DS_LEVELS   := 0.5,0.9,1.2
CIRCUIT     := cells benches rtl signoff layout

.PHONY: datasheet datasheet-runs datasheet-tables

# The commit is stamped before the runs, marked when the circuit differs
# from it, so that every curve names the sources that it was simulated from.
datasheet-runs: rtl pex
	mkdir -p $(DATASHEET)
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- $(CIRCUIT) || echo ' with local changes')" \
	  > $(DATASHEET)/commit.txt
	$(DS_SIM) ac --corner $(DS_CORNERS) --at vout=$(DS_LEVELS) --out $(DATASHEET)/ac
	$(DS_SIM) loadstep --corner tt --at vout=$(DS_LEVELS) --out $(DATASHEET)/loadstep
	$(DS_SIM) wakeup --corner tt --out $(DATASHEET)/wakeup
	$(DS_SIM) handoff --corner $(DS_CORNERS) --out $(DATASHEET)/handoff

# The model's figures need the kick train and the model bench. The curves
# are drawn even when the model run fails, and the target then fails too.
datasheet: deps-run datasheet-runs kick-train
	status=0; \
	$(DS_SIM) model --corner tt --out $(DATASHEET)/model || status=1; \
	$(PYTHON) scripts/datasheet.py curves $(DATASHEET) --out doc || status=1; \
	exit $$status

# make datasheet-tables VALUES=build/signoff/olibuf/spec/values.csv LABEL="the CI run of ..."
# VALUES and LABEL are read from the environment, so that the shell never
# expands the backquotes of a label.
datasheet-tables:
	test -n "$$VALUES" -a -n "$$LABEL" || { echo "datasheet-tables needs VALUES and LABEL" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py tables "$$VALUES" --label "$$LABEL" --out doc/datasheet_tables.rst
