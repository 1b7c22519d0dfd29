# kedcol: `make` builds the tool and every view of every cell into build/; `make test` runs the tests and the layout check.
KEDCOL := target/release/kedcol
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs') designs/default.toml

.PHONY: all views test check signoff clean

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

signoff: views
	signoff run signoff/kedcol.toml

clean:
	rm -rf build target
