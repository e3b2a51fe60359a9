TCLSH ?= tclsh
NETLISTS := fcicon

.PHONY: all netlists test spec signoff clean

all: netlists

# Netlists
netlists: $(NETLISTS:%=build/netlists/%.spice)

build/netlists/%.spice: design/%.spice sizer/devrules.tcl
	@mkdir -p $(@D)
	$(TCLSH) sizer/devrules.tcl $<
	cp $< $@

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
