TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk
NETLISTS := fcicon
LAYOUTS := fcicon

.PHONY: all netlists layout test spec signoff clean
.DELETE_ON_ERROR:

all: netlists layout

# Netlists
netlists: $(NETLISTS:%=build/netlists/%.spice)

build/netlists/%.spice: design/%.spice sizer/devrules.tcl
	@mkdir -p $(@D)
	$(TCLSH) sizer/devrules.tcl $<
	cp $< $@

# Layouts from their Magic scripts
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/params.tcl layout/batch.tcl design/%_params.tcl design/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_SCRIPT=$< $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null > build/$*_layout.log 2>&1 || { tail -30 build/$*_layout.log; exit 1; }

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
