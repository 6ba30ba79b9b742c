# nahcascode-pa

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := pa_imatch pa_driver pa_stage pa_omatch pa_bias pa_decap
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LEAVES_405 := pa405_imatch pa405_driver pa405_stage pa405_omatch
NETLISTS_405 := $(LEAVES_405:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlist test signoff crossings clean layout layout-png extract records ruggedness ruggedness405 plots plots405 package replicas bondwires

all: netlist extract
	signoff sim signoff/pa.toml pa --corner tt
	signoff sim signoff/pa405.toml pa --corner tt

netlist: $(NETLISTS) $(NETLISTS_405)

# Package of pa405 from the pin and coil tables of the README
bondwires: spice/pa405_coil.spice

spice/pa405_coil.spice: README.md scripts/bondwires.py
	$(PYTHON) scripts/bondwires.py README.md $@

# Create ~/.xschem first, because xschem exits 1 without a netlist where HOME has none.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Core netlist for LVS: the leaves and pa_core in one file
build/netlist/pa_core.spice: $(NETLISTS) spice/pa_core.spice
	cat $(NETLISTS) spice/pa_core.spice > $@

# Core netlist of the 405 MHz variant, with the shared bias and decoupling cells
build/netlist/pa405_core.spice: $(NETLISTS_405) build/netlist/pa_bias.spice build/netlist/pa_decap.spice \
		spice/pa405_core.spice
	cat $^ > $@

# Magic writes the GDS without EXTBlock on rppd; fix_gds.py adds it
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPS := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/pa_core.gds build/netlist/pa_core.spice build/layout/pa405_core.gds build/netlist/pa405_core.spice

# Each core's Magic views go in a folder of its own, since both place cells
# of the same names
build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/pa_bias.tcl layout/fix_gds.py
	rm -rf build/layout/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	$(PYTHON_KLAYOUT) layout/fix_gds.py build/layout/$*/$*_magic.gds $@

# Magic's netlist has a device for every finger; the merged one runs the
# transients in about the schematic's time
extract: build/extracted/pa_core_merged.spice build/extracted/pa405_core_merged.spice

build/extracted/pa_core.spice: build/layout/pa_core.gds build/netlist/pa_core.spice
	signoff extract signoff/pa_core.toml pa_core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/extracted/pa_core_merged.spice: build/extracted/pa_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

build/extracted/pa405_core.spice: build/layout/pa405_core.gds build/netlist/pa405_core.spice
	signoff extract signoff/pa405_core.toml pa405_core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/extracted/pa405_core_merged.spice: build/extracted/pa405_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

layout-png: build/layout/pa_core.gds build/layout/pa405_core.gds
	klayout -zz -r layout/png.py -rd gds=build/layout/pa_core.gds -rd png=doc/layout.png -rd size=900 -rd lyp=$(LAYER_PROPS)
	klayout -zz -r layout/png.py -rd gds=build/layout/pa405_core.gds -rd png=doc/layout_pa405.png -rd size=900 -rd lyp=$(LAYER_PROPS)

test: netlist layout
	$(PYTHON) -m pytest -v -p no:cacheprovider tests
	$(MAKE) signoff

# Run the configurations side by side, because the faults of signoff/pa.toml
# leave cores idle, then print each log and fail unless it ends PASS or OPEN
signoff: netlist extract
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build
	@for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		echo "== signoff run $$config, log in $$log"; \
		signoff run $$config > $$log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		echo "== signoff run $$config"; cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# Run outside CI, recorded in doc/crossings.rst. Each bench at its deck's own
# code (4, and 7 for pdown and pdedge) with no mismatch samples, since the rows
# of signoff/pa.toml at codes 0 and 7 and their samples would otherwise run too.
CROSSINGS := signoff sim benches/crossings.toml --corner ss_1v32_cold,ff_1v08_hot,ss_bcs_hot,ff_wcs_cold \
	--samples 0 -j 3

CROSSINGS_405 := signoff sim benches/crossings_pa405.toml --corner ss_1v32_cold,ff_1v08_hot,ss_bcs_hot,ff_wcs_cold \
	--samples 0 -j 3

crossings: netlist extract
	rm -rf build/crossings
	$(CROSSINGS) pa startup stab --at code=4 --out build/crossings/code_4
	$(CROSSINGS) pdown pdedge --at code=7 --out build/crossings/code_7
	$(CROSSINGS_405) pa startup stab --at code=4 --out build/crossings/pa405/code_4
	$(CROSSINGS_405) pdown pdedge --at code=7 --out build/crossings/pa405/code_7

# Stage and driver currents against 20 and 10 times their replicas, on the
# schematic, since the bench reads devices by their schematic names
replicas: netlist build/netlist/pa_core.spice
	signoff sim benches/replicas.toml replica --schematic \
		--corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ss_1v32_cold,ff_1v08_hot,ss_bcs_hot,ff_wcs_cold \
		--at code=0,4,7 --samples 0 -j 4 --out build/replicas

clean:
	rm -rf build

# Long records through the model fitted at each corner, O-QPSK for the
# 2.45 GHz macro and MICS for pa405. The model bench runs three ngspice at
# once, so pa405 takes its corners one at a time. Its runs go beside
# build/records, not under it, because records.py and plots.py read every
# run below their folder.
records: netlist extract
	signoff sim signoff/pa.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 3 --out build/records
	signoff sim signoff/pa405.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1 --out build/records_pa405
	$(PYTHON) model/records.py build/records build/records_pa405 doc/records.rst

# Datasheet plots in doc/; drive_sweep and spectrum come from make records
# The stab runs go on past signoff's exit code, which is also 1 for a missed
# row; plots.py stops on a run that left no figures. Every run is at code 4
# with no mismatch samples, and plots.py reads the code in each folder's name.
PLOT_JOBS ?= 4
PLOT_SUPPLY := 1.08,1.14,1.20,1.26,1.32
PLOT_FREQ := 2.4e9,2.42e9,2.4417e9,2.45e9,2.465e9,2.4835e9
PLOT_STAB := tt,ss_hot,ss_cold,ff_hot,ff_cold
PLOT_AT := --at code=4 --samples 0

plots: records
	signoff sim signoff/pa.toml pa --corner tt,ss_hot $(PLOT_AT) --at vdd=$(PLOT_SUPPLY) -j $(PLOT_JOBS) --out build/plots/supply
	$(PYTHON) scripts/plots.py supply build/plots/supply doc/pout_supply.png --corners tt,ss_hot --vdd $(PLOT_SUPPLY)
	signoff sim benches/plots.toml band --corner tt $(PLOT_AT) --at freq=$(PLOT_FREQ) -j $(PLOT_JOBS) --out build/plots/band
	$(PYTHON) scripts/plots.py band build/plots/band doc/band.png --corner tt --freq $(PLOT_FREQ)
	signoff sim signoff/pa.toml stab --corner $(PLOT_STAB) $(PLOT_AT) -j $(PLOT_JOBS) --out build/plots/stab \
		|| echo "plots: signoff sim stab exited non-zero"
	$(PYTHON) scripts/plots.py mu build/plots/stab doc/mu.png --corners $(PLOT_STAB)
	$(PYTHON) scripts/plots.py drive build/records doc/drive_sweep.png --corners tt,ss_hot
	$(PYTHON) scripts/plots.py spectrum build/records/spectrum_tt.csv doc/spectrum.png --corner tt

# Plots of pa405 beside those of the 2.4 GHz macro, each run at code 4 as
# above. A missed row also makes signoff sim exit 1, so every sweep goes on
# past it and plots.py stops on a run that left no figures. The drive sweep
# and spectrum of pa405 come from its records: plots.py drive --macro pa405
# takes the --out folder of its model bench.
PLOT405_FREQ := 402e6,402.5e6,403e6,403.5e6,404e6,404.5e6,405e6

plots405: records
	rm -rf build/plots/pa405
	signoff sim signoff/pa405.toml pa --corner tt,ss_hot $(PLOT_AT) --at vdd=$(PLOT_SUPPLY) -j $(PLOT_JOBS) \
		--out build/plots/pa405/supply || echo "plots405: signoff sim pa exited non-zero"
	$(PYTHON) scripts/plots.py supply build/plots/pa405/supply doc/pa405_pout_supply.png --macro pa405 \
		--corners tt,ss_hot --vdd $(PLOT_SUPPLY)
	signoff sim benches/plots_pa405.toml band --corner tt $(PLOT_AT) --at freq=$(PLOT405_FREQ) -j $(PLOT_JOBS) \
		--out build/plots/pa405/band || echo "plots405: signoff sim band exited non-zero"
	$(PYTHON) scripts/plots.py band build/plots/pa405/band doc/pa405_band.png --macro pa405 --corner tt \
		--freq $(PLOT405_FREQ)
	signoff sim signoff/pa405.toml stab --corner $(PLOT_STAB) $(PLOT_AT) -j $(PLOT_JOBS) \
		--out build/plots/pa405/stab || echo "plots405: signoff sim stab exited non-zero"
	$(PYTHON) scripts/plots.py mu build/plots/pa405/stab doc/pa405_mu.png --macro pa405 --corners $(PLOT_STAB)
	$(PYTHON) scripts/plots.py drive build/records_pa405 doc/pa405_drive_sweep.png --macro pa405 --corners tt,ss_hot
	$(PYTHON) scripts/plots.py spectrum build/records_pa405/spectrum_tt.csv doc/pa405_spectrum.png --macro pa405 --corner tt

# Run outside CI, recorded in doc/ruggedness.rst. Three sweeps for each macro,
# because --at sweeps every combination and only 2:1 is overdriven at each phase.
PHASES := 0,45,90,135,180,225,270,315
RUGGED_AT := --corner ff_cold --at code=7 --samples 0 -j 2

define rugged_sweep
signoff sim $(1) rugged $(RUGGED_AT) --at gamma=0.333333,0.5 --at phase=$(PHASES) --at overdrive_db=0 --out $(2)/rated
signoff sim $(1) rugged $(RUGGED_AT) --at gamma=0 --at phase=0 --at overdrive_db=0,3 --out $(2)/matched
signoff sim $(1) rugged $(RUGGED_AT) --at gamma=0.333333 --at phase=$(PHASES) --at overdrive_db=3 --out $(2)/overdrive
endef

ruggedness: netlist extract
	rm -rf build/ruggedness
	$(call rugged_sweep,benches/ruggedness.toml,build/ruggedness/pa)
	$(call rugged_sweep,benches/ruggedness_pa405.toml,build/ruggedness/pa405)
	$(PYTHON) scripts/ruggedness.py doc/ruggedness.rst build/ruggedness/pa build/ruggedness/pa405

# The sweep of pa405 alone; the page keeps the section of the 2.4 GHz macro
ruggedness405: netlist extract
	rm -rf build/ruggedness/pa405
	$(call rugged_sweep,benches/ruggedness_pa405.toml,build/ruggedness/pa405)
	$(PYTHON) scripts/ruggedness.py doc/ruggedness.rst build/ruggedness/pa405

# Run outside CI, recorded in doc/package.rst. signoff sim exits 1 for a
# missed row as well as for a failed run. A miss belongs in the page, and
# scripts/package.py stops on a run that left no post.log, lacks a figure or
# crashed in its post script, so the sweep goes on past that exit. Code 0 and
# the mismatch samples of signoff/pa.toml stay out of the sweep.
PACKAGE_SWEEP := --at code=4,7 --at ground_nh=0.1,0.25,0.5,1 --samples 0 -j 4

package: netlist extract
	rm -rf build/package
	signoff sim signoff/pa.toml stab --corner ff_cold,ss_cold $(PACKAGE_SWEEP) --out build/package/stab \
		|| echo "package: signoff sim stab exited non-zero"
	signoff sim signoff/pa.toml pa --corner ss_hot,ff_cold $(PACKAGE_SWEEP) --out build/package/pa \
		|| echo "package: signoff sim pa exited non-zero"
	$(PYTHON) scripts/package.py build/package doc/package.rst
