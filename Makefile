# kalma-gyrator: `make` tunes the filter at tt and plots its response; `make plots` writes the datasheet's plots;
# `make test` is what CI runs.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kalma_gyrator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/kalma_gyrator.sim

# the Python packages the benches import, in a venv of the project's own, first on PATH so that
# signoff's post scripts and command benches use it too
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all filter noise plots stability-sweep test unit signoff clean gds

all: filter

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy matplotlib
	touch $@

# tuned f0, Q, centre gain and noise in both ranges, IM3, and the response plot, at tt.
# signoff sim exits non-zero when a row is missed, which is expected here (see signoff/pending), so a
# bench counts as run when its figure line is printed; a crash prints none.
define tt_bench
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) $(1) --corner tt | tee build/$(1)_tt.log
	@grep -q '^$(1) tt: ' build/$(1)_tt.log || { echo "make: the $(1) bench printed no figures" >&2; exit 1; }
endef

filter: $(VENV)/ready gds
	$(call tt_bench,ac)
	$(call tt_bench,im3)
	$(call tt_bench,response)
	$(PYTHON) benches/plot_response.py build/response_tt.png $(SIM).response/spec/response/tt
	@echo "response plot: build/response_tt.png"

# noise budget at one corner (make noise CORNER=ff_hot): the ac bench on the schematic (the extracted
# core renumbers its devices, and the shares are read by device name), then each range's shares of the
# band noise by block, group and device (benches/noise_shares.py), in build/noise_CORNER.md
CORNER ?= tt
noise: $(VENV)/ready
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER) --schematic --out build/noise_$(CORNER) | tee build/ac_$(CORNER).log
	@grep -q '^ac $(CORNER): ' build/ac_$(CORNER).log || { echo "make: the ac bench printed no figures" >&2; exit 1; }
	$(PYTHON) benches/noise_shares.py build/noise_$(CORNER)/spec/ac/$(CORNER) > build/noise_$(CORNER).md
	@echo "noise budget: build/noise_$(CORNER).md"

# The datasheet's plots. doc/response.png, doc/tuning.png, doc/noise.png and doc/spectrum.png are generated
# files, written by doc/plots.py from these runs: the response, ac and im3 benches at tt and the tuning bench
# at the five corners, PLOTS_JOBS runs at a time, into build/plots/ (doc/gic_layout.png is layout/plot.py's).
# As in filter, a bench counts as run when its figure line is printed.
PLOTS_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOTS_JOBS ?= 2
comma := ,
plots: $(VENV)/ready gds
	@mkdir -p build/plots
	$(SIGNOFF) sim $(CONFIG) response ac im3 --corner tt -j $(PLOTS_JOBS) --out build/plots/tt | tee build/plots/tt.log
	$(SIGNOFF) sim $(CONFIG) tuning --corner $(subst $(eval) ,$(comma),$(PLOTS_CORNERS)) -j $(PLOTS_JOBS) \
	    --out build/plots/tuning | tee build/plots/tuning.log
	@for run in response ac im3; do grep -q "^$$run tt: " build/plots/tt.log || \
	    { echo "make: the $$run bench printed no figures" >&2; exit 1; }; done
	@for corner in $(PLOTS_CORNERS); do grep -q "^tuning $$corner: " build/plots/tuning.log || \
	    { echo "make: the tuning bench printed no figures at $$corner" >&2; exit 1; }; done
	$(PYTHON) doc/plots.py build/plots/tt build/plots/tuning doc

# every level-shift follower's loop at vctl 0.3 and 1.5 V too (the stability bench otherwise takes the least
# margin's follower of each range there), at one corner: make stability-sweep CORNER=ss_cold
stability-sweep: $(VENV)/ready gds
	@mkdir -p build
	STABILITY_FOLLOWERS=all $(SIGNOFF) sim $(CONFIG) stability --corner $(CORNER) --out build/stability_$(CORNER) | tee build/stability_$(CORNER).log
	@grep -q '^stability $(CORNER): ' build/stability_$(CORNER).log || { echo "make: the stability bench printed no figures" >&2; exit 1; }

# the gic core's layout: layout/gic.tcl run by Magic in build/layout, one GDS a cell
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
gds: build/layout/gic.gds
build/layout/gic.gds: layout/gic.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gic.tcl > magic.log 2>&1 < /dev/null
	@grep '^DRC ' build/layout/magic.log
	@test -f $@ || { echo "make: Magic wrote no $@ (build/layout/magic.log)" >&2; exit 1; }

# the unit tests beside the sign-off runs: they take about 5 minutes on one core
test:
	@$(MAKE) --no-print-directory -j2 unit signoff

unit: $(VENV)/ready
	$(PYTHON) -m unittest discover -s tests -v

# every configuration runs; the target fails if any of them fails (signoff/gic.toml reads the core's GDS)
# They run side by side, each into its own log, printed in turn: the whole filter with eight jobs, the
# crossings (seven corners of the extracted core's ac and im3 benches) with three, VCCS A's block bench
# (signoff/blocks.toml) with two, the others with one each. That is up to seven jobs more than the eight
# cores hold while the shorter runs last (the core's, the crossings' six ac corners, the block bench's and
# the headroom table's took about 16, 20, 20 and 43 minutes of 54 in CI's run of commit 98c48db), and
# leaves no core idle after them.
signoff: $(VENV)/ready gds
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cores=1; [ $$config = $(CONFIG) ] && cores=8; [ $$config = signoff/blocks.toml ] && cores=2; \
	    [ $$config = signoff/crossings.toml ] && cores=3; \
	    ( $(SIGNOFF) run $$config -j $$cores > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	    [ "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
