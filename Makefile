# finrx build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

MAGIC ?= magic
SIGNOFF ?= signoff
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

# Python with KLayout's module, chosen as the library chooses it for the EXTBlock step
KLAYOUT_PYTHON = $(or $(FINRX_PYTHON),$(PYTHON_EXE),python3)

LIBRARY = $(wildcard lib/finrx/*.tcl)
SWEEPS = $(wildcard sweeps/*.tcl) blocks/tia/cells.tcl
PARENTS = $(wildcard sweeps/parents/*.tcl) blocks/tia/tia.tcl
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Cells drawn in the user guide, one of each primitive and a parent. Add a name to draw one more.
PICTURES = hbt_pair_u2_ring guard_ring_7x7 rppd_array_3k cmim_array_150f hv_mirror_p33 pair_load_u2 pair_load_u2_mirrored tia

# Targets of the TIA's sizing script, at typical: transimpedance in dBOhm, collector current a
# side, assist current a side and bias reference current in mA, supply in V, photodiode and load
# capacitance in fF, output resistor in Ohm, and DIN's extracted wiring capacitance to VSS above
# IN's in fF, which the inputs bench of signoff/tia.toml prints as wiring_ff
TIA_TARGETS = -zt 69.3 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5 -cin 150 -cload 20 -rout 150 -cwiring 4.42

# Lines of Magic's output worth showing; the whole output stays in the log
SHOW_BUILD = grep -E '^(build|finrx):|rror'
SHOW_TESTS = grep -E '^(----|\+\+\+\+|====|tests:)'

.PHONY: all test own-tests pictures picture-check check ring-check characterise photodiode-noise signoff tia-plots tia-plot-check areas tia-schematic tia-figures tia-cells crossings sizes pending clean

all: build/parents.done

build/cells.done: $(LIBRARY) $(SWEEPS) blocks/tia/sizes.tcl scripts/build.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT must point at the folder that holds ihp-sg13g2"; exit 1; }
	@mkdir -p build
	FINRX_SWEEPS="$(SWEEPS)" $(MAGIC_BATCH) scripts/build.tcl </dev/null >build/build.log 2>&1 \
		|| { tail -n 20 build/build.log; exit 1; }
	@$(SHOW_BUILD) build/build.log
	@grep -q '^build: done' build/build.log || { echo "make: the build did not finish"; exit 1; }
	@touch $@

# Parents place the built cells read-only from their GDS, in a Magic that draws no primitive
build/parents.done: build/cells.done $(PARENTS)
	FINRX_SWEEPS="$(PARENTS)" $(MAGIC_BATCH) scripts/build.tcl </dev/null >build/parents.log 2>&1 \
		|| { tail -n 20 build/parents.log; exit 1; }
	@$(SHOW_BUILD) build/parents.log
	@grep -q '^build: done' build/parents.log || { echo "make: the build of the parents did not finish"; exit 1; }
	@touch $@

# A test run draws its pictures into build/pictures and leaves doc/pictures as it is
test: own-tests picture-check check ring-check characterise crossings photodiode-noise signoff tia-plot-check

own-tests: all
	$(MAGIC_BATCH) tests/all.tcl </dev/null 2>&1 | tee build/tests.log | $(SHOW_TESTS)
	@grep -q -E '^tests: [1-9][0-9]* passed, 0 failed' build/tests.log || { echo "make: the tests did not all pass"; exit 1; }

# Pictures of the user guide, doc/pictures/CELL.png, drawn by KLayout from the built GDS
pictures: all
	$(KLAYOUT_PYTHON) scripts/picture.py doc/pictures $(PICTURES:%=build/gds/%.gds)

# The same pictures drawn into build/pictures and compared with the committed ones pixel by
# pixel. KLayout's modules write equal pixels into PNG files of different bytes, so the bytes
# are never compared.
picture-check: all
	@rm -f $(PICTURES:%=build/pictures/%.png)
	$(KLAYOUT_PYTHON) scripts/picture.py build/pictures $(PICTURES:%=build/gds/%.gds)
	$(KLAYOUT_PYTHON) scripts/compare_pictures.py build/pictures doc/pictures $(PICTURES:%=%.png)

# Drawn order, wire currents, array dummies and EXTBlock of every built cell, or of those named in CELLS
check: all
	FINRX_CELLS="$(CELLS)" $(MAGIC_BATCH) scripts/check.tcl </dev/null 2>&1 | tee build/check.log | grep -E '^(check|wires):'
	@grep -q -E '^check: 0 problems in [1-9]' build/check.log || { echo "make: the checks of the built cells failed"; exit 1; }

# Closure of the guard ring of every built cell drawn with one, or of those named in CELLS
ring-check: all
	FINRX_CELLS="$(CELLS)" $(MAGIC_BATCH) scripts/ring_check.tcl </dev/null 2>&1 | tee build/ring_check.log | grep -E '^ring-check:'
	@grep -q -E '^ring-check: 0 problems in [1-9]' build/ring_check.log || { echo "make: the ring check failed"; exit 1; }

# Extracted values of every built rppd_array, cmim_array and hv_mirror, or of those named in CELLS,
# against their hand values
characterise: all
	FINRX_CELLS="$(CELLS)" SIGNOFF="$(SIGNOFF)" tclsh scripts/characterise.tcl 2>&1 | tee build/characterise.log | grep -E '^characterise:'
	@grep -q -E '^characterise: 0 problems in [1-9]' build/characterise.log || { echo "make: the characterisation failed"; exit 1; }

# Shot noise of the photodiode model at 20 uA against 2 q I, from .noise and from a trnoise transient
photodiode-noise:
	tclsh scripts/photodiode_noise.tcl build/photodiode_noise

# Run every configuration, then fail if any of them failed
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		echo "make: $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# Transimpedance and noise density of the TIA at the three corners, tia_response.png, and the
# step response and the noise density from .noise and from a trnoise record, tia_step.png and
# tia_noise_methods.png, drawn by gnuplot from the bench output of the last signoff run of
# signoff/tia.toml
TIA_SPEC = build/signoff/tia/spec
TIA_TRNOISE = $(TIA_SPEC)/trnoise
TIA_PLOT_DATA = $(foreach corner,typical worst best,$(TIA_SPEC)/ac/$(corner)/zt.dat $(TIA_SPEC)/noise/$(corner)/noise.dat \
	$(TIA_SPEC)/step/$(corner)/step.dat $(TIA_TRNOISE)/$(corner)/spectra.dat)
TIA_PLOTS = tia_response.png tia_step.png tia_noise_methods.png

# Draw the TIA's plots into the folder given
define draw_tia_plots
	@for data in $(TIA_PLOT_DATA); do \
		test -s $$data || { echo "make: no bench output $$data; run signoff run signoff/tia.toml first"; exit 1; }; \
	done
	@mkdir -p $(1)
	gnuplot -e "dir='$(TIA_SPEC)'; out='$(1)/tia_response.png'" scripts/tia_plot.gp
	gnuplot -e "dir='$(TIA_SPEC)'; trnoise='$(TIA_TRNOISE)'; step='$(1)/tia_step.png'; noise='$(1)/tia_noise_methods.png'" \
		scripts/tia_check_plot.gp
endef

# Into doc/pictures, the user guide's copies
tia-plots:
	$(call draw_tia_plots,doc/pictures)

# Into build/pictures, compared pixel by pixel with the committed copies. tia_noise_methods.png
# is drawn but not compared, because ngspice seeds its trnoise record differently on every run.
# The other two come from the extracted netlist, whose node numbers Magic chooses anew on every
# run, which moves the curves by parts in a million. Their antialiased pixels then change by a
# few levels, and where a curve crosses another or the grid, now and then by a whole colour (the
# project's CI run of commit 3617f66 found 6 such pixels). So a pixel may differ by 48 levels in
# each channel, or lie within the range of the other picture's pixels up to one pixel away, both
# ways, and 100 may do neither. The response plot's curves moved by a quarter of a pixel leave 4 such pixels, and
# moved by two pixels 1367 (tests/picture.test).
tia-plot-check:
	@rm -f $(TIA_PLOTS:%=build/pictures/%)
	$(call draw_tia_plots,build/pictures)
	$(KLAYOUT_PYTHON) scripts/compare_pictures.py --tolerance 48 --shift 1 --allow 100 build/pictures \
		doc/pictures tia_response.png tia_step.png

# Table of the areas of the last signoff run of signoff/primitives.toml, for the user guide.
# It reads that run and starts none, so run signoff first.
areas:
	tclsh scripts/areas.tcl build/signoff/primitives/report.json doc/areas.rst

# Sizes of the TIA's cells from TIA_TARGETS, into blocks/tia/sizes.tcl, and the user guide's
# table of the cells drawn at them, doc/tia_cells.rst. Both are committed.
sizes:
	tclsh scripts/size_tia.tcl $(TIA_TARGETS) -out blocks/tia/sizes.tcl
	$(MAKE) --no-print-directory tia-cells

tia-cells:
	tclsh scripts/tia_cells.tcl blocks/tia/sizes.tcl blocks/tia/cells.tcl blocks/tia/tia.spice doc/tia_cells.rst

# The op, ac, noise and currents benches of the extracted TIA at the crossings of
# benches/crossings.toml and at the three corners. A row missed at any of them fails it, and so
# does a run that signoff reports on the schematic instead of the extracted netlist.
CROSSINGS_BENCHES = op ac noise currents
crossings: all
	@for bench in $(CROSSINGS_BENCHES); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench >build/crossings_$$bench.log 2>&1; \
		status=$$?; \
		grep -E "^($$bench |row )" build/crossings_$$bench.log; \
		test $$status -eq 0 || { tail -n 3 build/crossings_$$bench.log; \
			echo "make: signoff sim of the $$bench bench failed or missed a row at the crossings"; exit 1; }; \
		grep -q "^Not a sign-off. Extracted netlists;" build/crossings_$$bench.log \
			|| { echo "make: signoff sim of the $$bench bench did not run on the extracted netlist"; exit 1; }; \
	done

# Figures of every bench of signoff/tia.toml on the schematic at the three corners, with signoff
# sim, for the tables of make tia-figures
TIA_BENCHES = op ac noise step offset psrr sparam esd inputs trnoise
tia-schematic: all
	@for bench in $(TIA_BENCHES); do \
		echo "make: $(SIGNOFF) sim signoff/tia.toml $$bench --schematic"; \
		$(SIGNOFF) sim signoff/tia.toml $$bench --schematic >build/tia_schematic_$$bench.log 2>&1 \
			|| { tail -n 5 build/tia_schematic_$$bench.log; exit 1; }; \
	done

# Tables of the figures of the last signoff run of signoff/tia.toml beside those of the last make
# tia-schematic, for the TIA's user guide. Like make areas, it reads those runs and starts none.
tia-figures:
	tclsh scripts/tia_figures.tcl build/signoff/tia/report.json $(TIA_SPEC)/values.csv doc/tia_figures.rst \
		$(TIA_BENCHES:%=build/signoff/tia.sim.%/spec/values.csv)

pending:
	@echo "make: open items in signoff/pending"
	@grep -v -e '^#' -e '^$$' signoff/pending

clean:
	rm -rf build
