# feqcrit: `make` builds the default library, `make test` runs what CI runs, on the sample "ci"
CONFIG ?= feqcrit.toml
CORNER ?= tt
SIGNOFF_CONFIG ?= signoff/feqcrit.toml
FEQCRIT = target/release/feqcrit

.PHONY: all lib binary extract map test unit signoff guard clean

all: extract lib

binary:
	cargo build --release --locked

extract:
	signoff extract $(SIGNOFF_CONFIG)

lib: binary
	$(FEQCRIT) characterize $(CONFIG) --corner $(CORNER) $(if $(CELLS),--cells $(CELLS)) $(if $(SAMPLE),--sample $(SAMPLE)) $(if $(NO_CONSTRAINTS),--no-constraints) $(if $(TABLES),--tables $(TABLES))

map: binary
	$(FEQCRIT) map $(CONFIG) --corner $(CORNER)

unit: binary
	cargo test --release --locked

guard: binary
	$(FEQCRIT) pending-guard signoff/pending signoff build/lib

signoff:
	signoff run $(SIGNOFF_CONFIG)

test: SAMPLE = ci
test: unit extract lib map guard signoff

clean:
	rm -rf build/runs build/lib build/signoff build/synth
