# ------------------------------------------------------------------------------
# Makefile    benches, tests and demo of the modulator
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/modulator.toml
B       ?=
C       ?= tt

.PHONY: all deps layout extract plot plots demo handover overload sixdb cosim test pytest signoff bench crossings clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib 'cocotb>=2.1,<3'

# ------------------------------------------------------------------------------
# drawn core, GDS under build/layout
# ------------------------------------------------------------------------------

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/ota1.gds

# Magic extracts every finger as a device, and parallel fingers are joined
# before simulation.
extract: layout
	signoff extract signoff/int1.toml ota1
	$(PYTHON) -m jerkfree.merge build/extracted/ota1.spice build/extracted/ota1.merged.spice

plot: layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/plot.py build/layout doc/int1_layout.png

# ------------------------------------------------------------------------------
# hand-over runs at the typical corner
# ------------------------------------------------------------------------------

LEAVES  := bias ladder clkgen ota1 int1_sc trim ota2 int2_sc summer comparator
MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
RUN     := $(PYTHON) -m jerkfree.wholerun benches/handover.sp

# run folder for the driver: $(1) folder, then process, resistor and capacitor
# corners, temperature and supply (typical at 27 C and 1.2 V when left out)
define setup
	rm -rf $(1) && mkdir -p $(1)
	cat $(LEAVES:%=circuit/%.spice) > $(1)/cells.spice
	printf '%s\n' ".lib $(MODELS)/models/cornerMOSlv.lib mos_$(or $(2),tt)" ".lib $(MODELS)/models/cornerRES.lib res_$(or $(3),typ)" \
	  ".lib $(MODELS)/models/cornerCAP.lib cap_$(or $(4),typ)" ".option method=gear" ".temp $(or $(5),27)" ".param vdd=$(or $(6),1.2)" > $(1)/header.spice
	printf '%s\n' "set num_threads=1" "set ng_nomodcheck" $(patsubst %,"osdi %",$(wildcard $(MODELS)/osdi/*.osdi)) > $(1)/.spiceinit
endef

environment = SIGNOFF_DIR=$(1) SIGNOFF_HEADER=$(abspath $(1))/header.spice SIGNOFF_NETLIST=$(abspath $(1))/cells.spice SIGNOFF_VDD=$(or $(2),1.2)

# The demo runs the model bench at tt (block decks of about four minutes, then
# the model) and draws the datasheet curves from its run folder.
demo: deps extract
	signoff sim $(MAIN) model --corner tt --out build/demo
	$(PYTHON) -m jerkfree.plots build/demo/spec/model/tt build/demo --label "make demo, tt"

# Datasheet curves from the model bench of a sign-off run, ff_hot being the
# corner of the lowest SNDR.
PLOT_RUN ?= build/signoff/modulator/spec/model/ff_hot
plots:
	$(PYTHON) -m jerkfree.plots $(PLOT_RUN) doc --label "$(PLOT_LABEL)"

# The whole 616-cycle sequence of the handover bench, about 22 minutes of one thread.
handover: deps
	$(call setup,build/handover)
	$(call environment,build/handover) $(RUN) --cycles 616 \
	  --density density_err_pct:0.375:104:512 --waveform handover.txt
	$(PYTHON) -m jerkfree.demo build/handover/handover.txt build/handover.png

# ------------------------------------------------------------------------------
# overload and -6 dBFS runs at ss_cold, outside CI
# ------------------------------------------------------------------------------

OVERLOAD := $(PYTHON) -m jerkfree.overload

# +0.6 V for 64 cycles after the reset, then +0.125 V with 128 cycles allowed
# for recovery and 512 counted, 712 cycles in all (about 40 minutes of one thread).
overload: deps
	$(call setup,build/overload,ss,wcs,wcs,-40,1.08)
	$(call environment,build/overload,1.08) $(OVERLOAD) run benches/overload.sp --cycles 712 --waveform overload.txt
	$(OVERLOAD) step build/overload/overload.txt --deck benches/overload.sp --allowance 128 --count 512 --expect 0.625

# -6 dBFS at 2 kHz for 784 cycles (about 40 minutes), beside the ideal loop on the same samples.
sixdb: deps
	$(call setup,build/sixdb,ss,wcs,wcs,-40,1.08)
	$(call environment,build/sixdb,1.08) $(OVERLOAD) run benches/sixdb.sp --cycles 784 --waveform sixdb.txt
	$(OVERLOAD) sine build/sixdb/sixdb.txt --deck benches/sixdb.sp

# The digital block runs in Icarus through d_cosim, with the search shortened
# by its parameters (steps of 36 cycles) and sdm_dec at R = 64. The 512 cycles
# from 8 after READY are counted, 756 cycles in all, about 52 minutes of one
# thread, and the result is written to doc/cosim.md whether it passes or not.
# XSPICE cuts trtol to 1, which costs 1.6 times the CPU time of the analog
# benches' 7, but with 7 every run stopped with 'timestep too small' at a CLKD
# edge after 69 to 194 cycles.
COSIM := --count 32 --wait 4 --reset 8 --hold 8 --margin 0 --settle 8 --measured 512

cosim: deps
	$(call setup,build/cosim)
	$(call environment,build/cosim) $(PYTHON) -m jerkfree.cosim benches/cosim.sp $(COSIM) --doc doc/cosim.md

# ------------------------------------------------------------------------------
# measurement tests, then sign-off of every configuration
# ------------------------------------------------------------------------------

test: deps extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The mod_dc and supply benches wait for the agree bench's whole-circuit run of
# their corner, so signoff gets four slots beyond the cores for them.
JOBS ?= $(shell echo $$(( $$(nproc) + 4 )))

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config; done

# ------------------------------------------------------------------------------
# crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

CROSS         := benches/crossings.toml
CROSS_CORNERS ?= ff_hot_low ss_hot_high sf_cold_low fs_cold_low ss_fastrc_cold ff_slowrc_hot
CROSS_ALL     := bias ladder clkgen comparator ota1 ota2 settle settle2 trim noise offset mod_short
CROSS_BENCHES ?= $(CROSS_ALL)
CROSS_JOBS    ?= 3
CROSS_RUN     := signoff sim $(CROSS) BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH

# Each bench at each corner is one run in a folder of its own, so a subset can
# be rerun by setting CROSS_BENCHES or CROSS_CORNERS, and CROSS_BENCHES= only
# remakes the document. The document always lists every bench and corner, and
# says where a run left no table.
crossings:
	mkdir -p $(CROSS_CORNERS:%=build/crossings/%)
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -r -P $(CROSS_JOBS) -L 1 sh -c '$(subst BENCH,$$1,$(subst CORNER,$$0,$(CROSS_RUN))) \
	    > build/crossings/$$0/$$1.log 2>&1; echo $$? > build/crossings/$$0/$$1.status'
	$(PYTHON) -m jerkfree.crossings $(CROSS) build/crossings doc/crossings.md --command "$(CROSS_RUN)" \
	  $(CROSS_ALL)

# Noise, SNR and droop of the words at every rate, from the full-trim
# parameters of a model bench run folder (about 3 minutes of one core).
RATES_RUN ?= build/signoff/modulator/spec/model/ff_hot

.PHONY: rates
rates:
	$(PYTHON) -m jerkfree.rates $(RATES_RUN) --out build/rates/rates.md

# ------------------------------------------------------------------------------
# one bench at one corner
# ------------------------------------------------------------------------------

bench:
	@$(PYTHON) -m jerkfree.names $(MAIN) "$(B)" "$(C)"
	signoff sim $(MAIN) $(B) --corner $(C)

clean:
	rm -rf build
