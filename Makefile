HOIS := target/release/hois
SPEC := specs/track_hold_250m.toml
CONFIGS := signoff/generators_sky130.toml signoff/track_hold_sky130.toml
# the sizes set: own specifications, each built into build/sizes/NAME
SIZES := $(sort $(basename $(notdir $(wildcard tests/cases/sizes/*.toml))))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all hois sky130 sizes doc-sizes signoff-sizes fault-sky130 fault-sizes characterise test rust-test signoff bench study-dummy study-pedestal study-crosscheck study-crossings study-devices study-sizes-current clean

all: sky130 sizes

hois:
	cargo build --release --locked

# a predicted miss (status 3) still goes on to the views and signoff
define views
	$(HOIS) size $(SPEC) --kit sky130 --out build/sky130 || [ $$? -eq 3 ]
	$(HOIS) views --design build/sky130/design.toml --out build/sky130
endef

sky130: hois
	$(views)

# the build in signoff's fault copies, which hold target/ with its file times, so cargo
# recompiles the patched hois alone. Unoptimised it compiles in a third of the time and
# writes the same views.
fault-sky130:
	cargo build --release --locked --config 'profile.release.package.hois.opt-level=0'
	$(views)

# cases of the sizes set sized and drawn; a predicted miss (status 3) is still drawn. In the
# clean build a case whose views stop goes on to signoff without them, which fails it unless
# signoff/pending lists it (wide_input_100m sizes to an n follower); a fault build stops.
define build-sizes
	@for name in $(1); do \
	    mkdir -p build/sizes/$$name; \
	    $(HOIS) size tests/cases/sizes/$$name.toml --kit sky130 --out build/sizes/$$name > build/sizes/$$name/size.txt \
	        || [ $$? -eq 3 ] || { cat build/sizes/$$name/size.txt; exit 1; }; \
	    if $(HOIS) views --design build/sizes/$$name/design.toml --out build/sizes/$$name > /dev/null 2> build/sizes/$$name/views.txt; \
	    then echo "build/sizes/$$name: sized and drawn"; \
	    else echo "build/sizes/$$name: sized, views stopped: $$(tail -n 1 build/sizes/$$name/views.txt)"; $(2); fi; \
	done
endef

sizes: hois
	$(call build-sizes,$(SIZES),true)

# the table of the sizes set, doc/sizes.md
doc-sizes: sizes
	$(HOIS) sizes $(foreach name,$(SIZES),build/sizes/$(name)/design.toml) > doc/sizes.md

signoff-sizes: sizes
	@status=0; for name in $(SIZES); do signoff run signoff/sizes_sky130.toml -D design=$$name || status=1; done; exit $$status

# the build in signoff's fault copies of the sizes set: hois optimised, since at seven
# corners the sizing takes longer unoptimised than the compile saves, and the one design
# that the run signs off
fault-sizes: hois
	$(call build-sizes,$(DESIGN),exit 1)

characterise: hois
	$(HOIS) characterise sky130

rust-test:
	cargo test --release --locked

signoff: sky130 sizes
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	for name in $(SIZES); do signoff run signoff/sizes_sky130.toml -D design=$$name || status=1; done; exit $$status

test: rust-test signoff
	@echo "signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

bench: hois
	cargo bench --locked --bench views

study-dummy:
	mkdir -p build/studies
	ngspice -b benches/studies/dummy_charge.sp > build/studies/dummy_charge.log
	grep -E '^(none|plain|off[1-4]) |^threshold|^ *[0-9]+\s' build/studies/dummy_charge.log

# the pedestal bench with the negative half's dummy idle, in a patched and rebuilt copy;
# the patch changes the top cell's netlist only, so the bench runs on the schematic
IDLE := build/studies/one_dummy_idle
study-pedestal: sky130
	rm -rf $(IDLE)
	mkdir -p $(IDLE)/build $(IDLE)/target
	cp -r Cargo.toml Cargo.lock src kits benches perf signoff $(IDLE)/
	cp -r build/sky130 $(IDLE)/build/
	ln -s $(CURDIR)/target/release $(IDLE)/target/release
	cd $(IDLE) && patch -p1 --quiet < $(CURDIR)/benches/studies/one_dummy_idle.patch
	cd $(IDLE) && CARGO_TARGET_DIR=$(CURDIR)/target/study cargo build --release --locked --quiet
	cd $(IDLE) && $(CURDIR)/target/study/release/hois views --design build/sky130/design.toml --out build/sky130
	cd $(IDLE) && signoff sim signoff/track_hold_sky130.toml pedestal --samples 0 --schematic

# second simulations of the track and feedthrough benches on the extracted top, run once
study-crosscheck: sky130
	signoff sim signoff/crosscheck_sky130.toml track_transient --samples 0
	signoff sim signoff/crosscheck_sky130.toml feedthrough_ac --samples 0

# the single-device studies behind the sink length and the dummy's finger width
study-devices: sky130
	signoff sim signoff/studies_sky130.toml sink_mirror --samples 0 --schematic
	signoff sim signoff/studies_sky130.toml dummy_finger --samples 0 --schematic
	signoff sim signoff/studies_sky130.toml mirror_fingers --samples 0 --schematic

# the supply current of the slow_100m case, one-row bias diode, on the schematic and extracted
study-sizes-current: sizes
	signoff sim signoff/sizes_current_sky130.toml dynamic -D design=slow_100m --corner typical --samples 0 --schematic --out build/signoff/sizes_current_schematic
	signoff sim signoff/sizes_current_sky130.toml dynamic -D design=slow_100m --corner typical --samples 0 --out build/signoff/sizes_current_extracted

# every bench once on the extracted block at crossings the corners leave out
study-crossings: sky130
	signoff run signoff/crossings_sky130.toml

clean:
	rm -rf build
