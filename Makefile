# ptat_bias: build and check targets. Every simulation goes through the sign-off tool's runner
# (`signoff sim`), which supplies the kit's models for the corner and the cells of
# signoff/ptat_bias.toml.

CONFIG   := signoff/ptat_bias.toml
CORNERS  := tt ss_cold ff_hot
BLOCKS   := blk_core blk_amp blk_startup blk_flag blk_clkgen blk_output
CASES    := case_clock_late case_clock_stop
PYTHON   ?= python3

.PHONY: sim test unit layout signoff pending blocks cases crossings results clean

# The main bench at tt: Iref, the four outputs, ripple and iq.
sim:
	signoff sim $(CONFIG) main --corner tt

# The drawn cells: each layout/CELL.tcl is a Magic script from the kit's device generators that
# writes CELL.gds into build/gds (nothing drawn is committed).
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := ptat_core ptat_amp

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds && rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/gds/$*.log; exit 1; }

# Unit tests, then the whole sign-off on each configuration, then the list of what is open.
test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# Block benches at every corner; the table is written to doc/blocks.md.
blocks:
	$(PYTHON) scripts/record.py --title "Block benches" --out doc/blocks.md \
	  --benches $(BLOCKS) --corners $(CORNERS)

# Clock-late and clock-stop runs at every corner; the table is written to doc/cases.md.
cases:
	$(PYTHON) scripts/record.py --title "Clock-late and clock-stop runs" --out doc/cases.md \
	  --benches $(CASES) --corners $(CORNERS)

# Block benches and the main bench at the crossings outside CI; written to doc/crossings.md.
crossings:
	$(PYTHON) scripts/record.py --config crossings/ptat_bias_crossings.toml \
	  --title "Crossings outside CI" --out doc/crossings.md \
	  --benches $(BLOCKS) main --corners ff_hot_1v62 ff_hot_cap_high ss_cold_cap_low

# The README's table of results and the datasheet's curves, from the last `make signoff`.
results:
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
