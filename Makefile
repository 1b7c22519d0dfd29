# kedcol: `make` builds the tool and every view of every cell into build/; `make test` runs the tests and the layout check.
KEDCOL := target/release/kedcol
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs') designs/default.toml data/square_law.toml \
	signoff/kedcol.limits.toml $(wildcard benches/fit/*.sp)

.PHONY: all views test check ratios size signoff results fit clean

all: views

$(KEDCOL): $(SOURCES)
	cargo build --release --locked

views: $(KEDCOL)
	$(KEDCOL) build --out build

test: views
	cargo test --release --locked
	$(MAKE) check

# The ring check on every built GDS.
check: views
	$(KEDCOL) check build/gds/*.gds

# The integer-ratio test: mirror counts against the sizing, the balance of the stages, a .op at tt.
ratios: $(KEDCOL)
	$(KEDCOL) ratios --run build/ratios

# The hand-sizing report, build/sizing/kedcol_amp.md.
size: $(KEDCOL)
	$(KEDCOL) size --out build

signoff: views
	signoff run signoff/kedcol.toml

# doc/results.md from the report of the last `make signoff`, which this target does not run. The tree must be committed.
results: $(KEDCOL)
	$(KEDCOL) results --report build/signoff/kedcol/report.json --out doc/results.md

# The square-law table of the unit transistors from ngspice at every corner; not part of all.
fit:
	cargo build --release --locked
	$(KEDCOL) fit --out data/square_law.toml

clean:
	rm -rf build target
