HOIS := target/release/hois
SPEC := specs/track_hold_250m.toml
CONFIGS := signoff/generators_sky130.toml signoff/track_hold_sky130.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all hois sky130 characterise test rust-test signoff bench study-dummy clean

all: sky130

hois:
	cargo build --release --locked

sky130: hois
	$(HOIS) size $(SPEC) --kit sky130 --out build/sky130
	$(HOIS) views --design build/sky130/design.toml --out build/sky130

characterise: hois
	$(HOIS) characterise sky130

rust-test:
	cargo test --release --locked

signoff: sky130
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: rust-test signoff
	@echo "signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

bench: hois
	cargo bench --locked --bench views

study-dummy:
	mkdir -p build/studies
	ngspice -b benches/studies/dummy_charge.sp > build/studies/dummy_charge.log
	grep -E '^(none|plain|off[1-4]) |^threshold|^ *[0-9]+\s' build/studies/dummy_charge.log

clean:
	rm -rf build
