TCLSH ?= tclsh
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := fcicon
LAYOUTS := fcicon
CORNERS := tt ss ff
CROSSING_CORNERS := sf fs
TABLE_DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt
TABLE_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 5 ] && n=5; echo $$n)
PLOTS := $(TABLE_DEVICES:%=doc/tables_%.png)

.PHONY: all tables tables-all sizing trade update-design netlists layout test spec signoff clean bench-tables bench-sizer plots
.DELETE_ON_ERROR:

all: tables trade sizing netlists layout area

# Device tables, all corners in one run, and the Pelgrom fit
tables: build/tables/done build/tables/pelgrom.tsv

build/tables/done: tables/sweep.tcl
	$(TCLSH) tables/sweep.tcl --jobs $(TABLE_JOBS) --out build/tables $(CORNERS)
	touch $@

# The mixed corners serve the crossings study and are left out of make
tables-all: tables build/tables/crossings.done

build/tables/crossings.done: tables/sweep.tcl
	$(TCLSH) tables/sweep.tcl --jobs $(TABLE_JOBS) --out build/tables $(CROSSING_CORNERS)
	touch $@

build/tables/pelgrom.tsv: tables/pelgrom.tcl
	$(TCLSH) tables/pelgrom.tcl

# Sweep against one launch per point, a benchmark only
bench-tables:
	$(TCLSH) tables/bench.tcl tt build/tables_bench

# gm/ID plots of the tables, written by tables/plot.tcl through gnuplot
plots: $(PLOTS)

doc/tables_%.png: build/tables/done tables/plot.tcl tables/lookup.tcl
	$(TCLSH) tables/plot.tcl build/tables tt $* $@

# Netlist and parameter file from the sizing; design/ holds the committed
# copies, which signoff's rebuilt check holds equal to these
SIZING := build/sizing/chosen.tcl

sizing: build/sizing/fcicon.spice

build/sizing/fcicon.spice build/sizing/fcicon_params.tcl build/sizing/core_op.sp build/sizing/channel.spice build/sizing/channel_params.spice &: $(SIZING) sizer/write.tcl sizer/topology.tcl layout/params.tcl benches/core_op.template.sp sizer/spec.tcl sizer/equations.tcl signoff/channel.limits.toml
	$(TCLSH) sizer/write.tcl $(SIZING) build/sizing build/sizing/design.tcl

# Predictions of the sizing in use and the Ci/Cdet trade
trade: build/sizing/pareto.tsv doc/sizer_pareto.png

build/sizing/pareto.tsv build/sizing/predictions.tsv build/sizing/chosen.tcl build/sizing/design.tcl &: build/tables/done sizer/first_cut.tcl sizer/size.tcl sizer/operating.tcl sizer/largesignal.tcl sizer/spec.tcl signoff/channel.limits.toml sizer/equations.tcl sizer/chain.tcl sizer/reference.tcl sizer/area.tcl sizer/area_model.tcl
	@mkdir -p build/sizing
	$(TCLSH) sizer/size.tcl --sizing sizer/first_cut.tcl --out build/sizing > build/sizing/report.txt; \
	status=$$?; cat build/sizing/report.txt; exit $$status

# One sizing run against the clock, a benchmark only
bench-sizer: build/tables/done
	$(TCLSH) sizer/bench.tcl $(SIZING) build/bench_sizer

doc/sizer_pareto.png: build/sizing/pareto.tsv sizer/plot.tcl
	$(TCLSH) sizer/plot.tcl $< $@

update-design: build/sizing/fcicon.spice
	cp build/sizing/fcicon.spice build/sizing/fcicon_params.tcl build/sizing/channel.spice build/sizing/channel_params.spice design/
	cp build/sizing/core_op.sp benches/

# Netlists
netlists: $(NETLISTS:%=build/netlists/%.spice)

build/netlists/%.spice: design/%.spice sizer/devrules.tcl
	@mkdir -p $(@D)
	$(TCLSH) sizer/devrules.tcl $<
	cp $< $@

# Layouts from their Magic scripts
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/params.tcl layout/placement.tcl layout/batch.tcl design/%_params.tcl design/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_SCRIPT=$< $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null > build/$*_layout.log 2>&1 || { tail -30 build/$*_layout.log; exit 1; }

# Boxes of the drawn core and its devices, read back from the GDS by Magic
build/area/fcicon_boxes.txt: build/gds/fcicon.gds layout/area_boxes.tcl layout/batch.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_SCRIPT=layout/area_boxes.tcl $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null > build/fcicon_area_boxes.log 2>&1 || { tail -30 build/fcicon_area_boxes.log; exit 1; }

# Drawn core against the frozen area model
.PHONY: area area-fit
area: build/area/fcicon_boxes.txt sizer/area.tcl sizer/area_model.tcl design/fcicon_params.tcl layout/params.tcl
	$(TCLSH) sizer/area.tcl fcicon design/fcicon_params.tcl build/area/fcicon_boxes.txt

# Refit of the area model, never run by make, make test or CI (R26). It
# needs the name of the layout it fits, such as AREA_FIT_LAYOUT="step 4
# core", which the model's first line records.
area-fit: build/area/fcicon_boxes.txt
	$(TCLSH) sizer/area_fit.tcl --name "$(AREA_FIT_LAYOUT)" fcicon design/fcicon_params.tcl build/area/fcicon_boxes.txt sizer/area_model.tcl

# Extracted against drawn length of the bent resistors, held against the
# corrections in layout/placement.tcl
.PHONY: resistor-lengths
resistor-lengths:
	@mkdir -p build
	LAYOUT_SCRIPT=layout/resistor_lengths.tcl $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null > build/resistor_lengths.log 2>&1 || { tail -30 build/resistor_lengths.log; exit 1; }
	@grep -E '^res_' build/resistor_lengths.log

# Tests
test:
	$(TCLSH) tests/all.tcl

# Specification copy from the lock
spec:
	rsync -rl --exclude pending ../shared/lock/ .

# Sign-off of both configurations
signoff: all
	signoff run signoff/channel.toml
	signoff run signoff/column.toml

clean:
	rm -rf build

# Layout picture, written by layout/picture.py
.PHONY: picture
picture: doc/fcicon_layout.png

doc/fcicon_layout.png: build/gds/fcicon.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# Pseudo-resistor in place of Rf1 and Rf2 at the five corners and two gmin
# values (R25). A study, never run by make, make test or CI.
.PHONY: study-filter
study-filter:
	$(TCLSH) benches/filter_element.tcl
