# kedcol: `make` builds the tool and every view of every cell into build/; `make test` runs the tests and the layout check.
KEDCOL := target/release/kedcol
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs') designs/default.toml data/square_law.toml \
	signoff/kedcol.limits.toml signoff/kedcol.toml $(wildcard benches/fit/*.sp)

.PHONY: all views test check ratios size sizing-check patched signoff results fit crossings picture pictures clean

all: views

$(KEDCOL): $(SOURCES)
	cargo build --release --locked

# The embedded default builds kedcol_bank8; the other signed-off banks come from their own designs, in the same build.
DESIGNS := designs/default.toml tests/cases/pass_columns_4.toml tests/cases/pass_columns_16.toml
CELLS := kedcol_unit_n kedcol_unit_p kedcol_pair_n kedcol_pair_p kedcol_mirror kedcol_bias_row kedcol_tg kedcol_mim_cc \
	kedcol_mim_cs kedcol_res kedcol_bias kedcol_core kedcol_amp kedcol_col kedcol_cmp kedcol_bank4 kedcol_bank8 kedcol_bank16

views: $(KEDCOL)
	$(KEDCOL) build $(DESIGNS) --out build

test: views
	cargo test --release --locked
	$(MAKE) check

# The ring check and the dummy check on the GDS of every cell, each named, so that a missing one fails.
check: views
	$(KEDCOL) check $(CELLS:%=build/gds/%.gds)

# The integer-ratio test: mirror counts against the sizing, the balance of the stages, a .op at tt.
ratios: $(KEDCOL)
	$(KEDCOL) ratios --run build/ratios

# The hand-sizing report, build/sizing/kedcol_amp.md.
size: $(KEDCOL)
	$(KEDCOL) size --out build

# The 1.5x test of the hand sizing at tt; its gm6/Cc twin comes from a copy with Mz shorted.
sizing-check: $(KEDCOL)
	$(MAKE) patched FAULT=mz_short COPY=build/mz_short
	$(KEDCOL) sizing-check --shorted build/mz_short/build/spice/kedcol_amp.spice --run build/sizing-check

# A copy of the project with a fault's patch applied and its views built by its own kedcol, which starts from a copy
# of the release build so that only kedcol itself is compiled again: make patched FAULT=mz_short COPY=build/mz_short
patched:
	test -n "$(FAULT)" && test -n "$(COPY)" && test -f tests/faults/$(FAULT).patch && test -d target/release
	rm -rf $(COPY) && mkdir -p $(COPY)/target
	tar -c --exclude=./build --exclude=./target --exclude=./.git . | tar -x -C $(COPY)
	cp -a target/release $(COPY)/target/
	cd $(COPY) && patch -s -p1 < tests/faults/$(FAULT).patch && $(MAKE) -s views

# The commit that signoff runs on, and any change to it, for the results to name. Signoff holds a row to the extracted
# netlist once its cells are laid out, so the benches are also simulated on the schematic, even after a failed run.
BENCHES := $(shell awk '/^\[\[/ { bench = ($$0 == "[[bench]]") } bench && /^name = / { gsub(/"/, "", $$3); print $$3 }' signoff/kedcol.toml)
signoff: views
	git rev-parse --short HEAD > build/signoff.commit
	git status --porcelain --untracked-files=all >> build/signoff.commit
	signoff run signoff/kedcol.toml; status=$$?; \
	signoff sim signoff/kedcol.toml $(BENCHES) --schematic --out build/signoff/kedcol-schematic > build/signoff/kedcol-schematic.log; \
	exit $$status

# doc/results.md from the report of the last `make signoff`, which this target does not run, and the pictures that it
# names. The tree must be committed and at the commit that signoff ran on.
results: $(KEDCOL) pictures
	$(KEDCOL) results --report build/signoff/kedcol/report.json --schematic build/signoff/kedcol-schematic/spec/values.csv \
		--extracted build/signoff/kedcol/netlists/kedcol_cmp.spice --out doc/results.md $(DESIGNS)

# The square-law table of the unit transistors from ngspice at every corner; not part of all.
fit:
	cargo build --release --locked
	$(KEDCOL) fit --out data/square_law.toml

# The amplifier's and the comparator's benches at the ten crossings of the corners, into data/crossings.toml; not part
# of all.
crossings: views
	$(KEDCOL) crossings

# A picture of a built cell's layout with KLayout, build/picture/CELL.png: make picture CELL=kedcol_core
CELL ?= kedcol_amp
render = klayout -zz -r doc/picture.py -rd gds=build/gds/$(1).gds -rd png=build/picture/$(1).png
picture: views
	$(call render,$(CELL))

# The pictures that doc/results.md names: the amplifier, the column and the default design's bank.
pictures: views
	$(call render,kedcol_amp)
	$(call render,kedcol_col)
	$(call render,kedcol_bank8)

clean:
	rm -rf build target
