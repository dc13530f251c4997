# ptat_bias: build and check targets. Every simulation goes through the sign-off tool's runner
# (`signoff sim`), which supplies the kit's models for the corner and the cells of
# signoff/ptat_bias.toml.

CONFIG   := signoff/ptat_bias.toml
CORNERS  := tt ss_cold ff_hot
BLOCKS   := blk_core blk_amp blk_startup blk_flag blk_clkgen blk_output
CASES    := case_clock_late case_clock_stop
PYTHON   ?= python3

.PHONY: sim test unit layout signoff pending blocks cases crossings loops startup-mc powerup-mc trim-sweep trim-mc results clean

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

# Block benches, the main bench and the trim search (C1's steps) at the crossings outside CI;
# written to doc/crossings.md.
crossings:
	$(PYTHON) scripts/record.py --config crossings/ptat_bias_crossings.toml \
	  --title "Crossings outside CI" --out doc/crossings.md \
	  --benches $(BLOCKS) main trim --corners ff_hot_1v62 ff_hot_cap_high ss_cold_cap_low

# The clocked pulse cross-check at the three corners (it has no row, so CI does not run it; CI runs
# the loop bench, whose equivalent-circuit pulses it is held against), written to doc/pulse.md;
# then the loop-gain bench and the pulse at the crossings outside CI, written to doc/loops.md.
loops: layout
	$(PYTHON) scripts/record.py --title "Pulse cross-check at the three corners" --out doc/pulse.md \
	  --benches pulse --corners $(CORNERS) -j 3
	$(PYTHON) scripts/record.py --config crossings/ptat_bias_crossings.toml \
	  --title "Loop gain and pulse at the crossings outside CI" --out doc/loops.md \
	  --benches loop pulse --corners ff_hot_1v62 ff_hot_cap_high ss_cold_cap_low -j 3

# Mismatch outside CI (mismatch/ptat_bias_mismatch.toml), every sample tabulated in doc/:
# the VR sensor's release over 50 samples at tt and ff_hot, counted against the core's VR there
# (vr_mv on the extracted core: main at tt 63.44 mV, the core bench at ff_hot 72.03 mV; signoff
# sim), and power-up at 1.62 V over 20
# samples at tt and ss_cold with vr's and out0's peaks. The settle deck's reference copy is a
# second instance, so under mismatch it is another die: its end-state comparison then measures the
# mismatch between two dies, and a sample that it fails is listed with that reason.
# SAMPLES_FLAGS=--no-run tabulates the last run again without simulating.
MISMATCH := mismatch/ptat_bias_mismatch.toml
VR_CORE_TT := 63.4
VR_CORE_FF := 72.0

startup-mc: layout
	$(PYTHON) scripts/samples.py $(SAMPLES_FLAGS) --config $(MISMATCH) --bench blk_startup --corners tt ff_hot \
	  --samples 50 --figures vr_release_mv irelease_pct kick_nA istart_nA \
	  --bound vr_release_mv tt $(VR_CORE_TT) --bound vr_release_mv ff_hot $(VR_CORE_FF) \
	  --title "Start-up sensors over mismatch" --out doc/mismatch_startup.md

powerup-mc: layout
	$(PYTHON) scripts/samples.py $(SAMPLES_FLAGS) --config $(MISMATCH) --bench settle --corners tt ss_cold \
	  --samples 20 --at vdd=1.62 -j 5 \
	  --figures settle_us vr_peak_mv out0_peak_nA kick_max_v fast_max_v final_nA final_vs_steady_pct \
	  --bound settle_us tt 112 --bound settle_us ss_cold 112 \
	  --title "Power-up over mismatch (1.62 V)" --out doc/mismatch_powerup.md

# The trim of C1 at each of the 32 codes at tt (whole circuit, four runs at a time): Iref, each
# step, monotonicity and range, written to doc/trim_sweep.md.
trim-sweep: layout
	@mkdir -p build
	signoff sim $(CONFIG) trim_sweep --corner tt --out build/trim_sweep >build/trim_sweep.log 2>&1 \
	  || { tail -20 build/trim_sweep.log; exit 1; }
	$(PYTHON) benches/trim.py table build/trim_sweep/spec/trim_sweep/tt/command.log doc/trim_sweep.md

# The trim search over 10 fixed-seed mismatch samples at tt, ff_hot and ss_cold, so on the lowest
# and highest of them too: each sample's untrimmed error, code and trimmed error, and C1's largest
# and smallest step over all 32 codes from the sample's own block run (so every sample's major
# carry, 15 to 16, is judged, whichever code it picks), in doc/mismatch_trim.md.
trim-mc: layout
	$(PYTHON) scripts/samples.py $(SAMPLES_FLAGS) --config $(MISMATCH) --bench trim --corners tt ff_hot ss_cold \
	  --samples 10 -j 4 --figures untrimmed_err_pct code iref_trimmed_nA trim_err_pct c1_step_max_pct c1_step_min_pct \
	  --bound c1_step_max_pct tt 2 --bound c1_step_max_pct ff_hot 2 --bound c1_step_max_pct ss_cold 2 \
	  --title "Trim search over mismatch" --out doc/mismatch_trim.md

# The README's table of results and the datasheet's curves, from the last `make signoff`.
results:
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
