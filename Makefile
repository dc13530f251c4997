# ptat_bias: build and check targets. Every simulation goes through the sign-off tool's runner
# (`signoff sim`), which supplies the kit's models for the corner and the cells of
# signoff/ptat_bias.toml.

CONFIG   := signoff/ptat_bias.toml
CORNERS  := tt ss_cold ff_hot
BLOCKS   := blk_core blk_amp blk_startup blk_clkgen blk_output
CASES    := case_clock_late
PYTHON   ?= python3

.PHONY: sim test unit layout signoff pending blocks cases crossings loops sleep power-cycle startup-mc powerup-mc trim-sweep trim-mc results clean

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

# Clock-late runs at every corner; the table is written to doc/cases.md (the clock-stop case has
# rows in CI and its own target, sleep).
cases:
	$(PYTHON) scripts/record.py --title "Clock-late runs" --out doc/cases.md \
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

# The sleep state: the clock stopped for 1 ms low and high (case_clock_stop, stop_level 0 and 1),
# then the wake, at the three corners and at the crossings of the extremes with typical and with
# their own cap corners; written to doc/sleep.md.
SLEEP_J ?= 4
SLEEP_CROSSINGS := ff_hot_cap_typ ff_hot_cap_high ss_cold_cap_typ ss_cold_cap_low

sleep: layout
	$(PYTHON) scripts/record.py --title "Sleep (clock stopped low and high) and wake" --out doc/sleep.md \
	  --benches case_clock_stop --corners $(CORNERS) \
	  --also crossings/ptat_bias_crossings.toml $(SLEEP_CROSSINGS) --at stop_level=0,1 -j $(SLEEP_J)

# Power-up after a power-down (power_cycle: the running circuit falls to 0 V in 1 us, stays off
# for off_us, ramps to 1.62 V in 10 us with the clock running): off times of 2 to 100 us at the
# three corners, and four of them at the crossings of ff_hot and ss_cold with the other cap
# corners; written to doc/power_cycle.md and doc/power_cycle_crossings.md.
POWER_CYCLE_J ?= 6
POWER_CYCLE_OFF := 2,5,10,20,30,40,50,60,65,69,75,85,100
POWER_CYCLE_OFF_CROSSINGS := 2,20,65,100

power-cycle: layout
	$(PYTHON) scripts/record.py --title "Power-up after a power-down, off times of 2 to 100 us" \
	  --out doc/power_cycle.md --benches power_cycle --corners $(CORNERS) \
	  --at vdd=1.62 --at off_us=$(POWER_CYCLE_OFF) -j $(POWER_CYCLE_J)
	$(PYTHON) scripts/record.py --config crossings/ptat_bias_crossings.toml \
	  --title "Power-up after a power-down at the crossings outside CI" \
	  --out doc/power_cycle_crossings.md --benches power_cycle --corners $(SLEEP_CROSSINGS) \
	  --at vdd=1.62 --at off_us=$(POWER_CYCLE_OFF_CROSSINGS) -j $(POWER_CYCLE_J)

# Mismatch outside CI (mismatch/ptat_bias_mismatch.toml), every sample tabulated in doc/:
# the start-up in place over 50 samples at tt and ff_hot (blk_startup: its release, the level at
# which it lets vgp go, its charges, its kick and its current once started), and power-up at 1.62 V over 20 samples at tt and ss_cold: the settling, the time to the
# first tenth of the current, vr's and out0's peaks and their ratios to the final values, and the
# end state against the same sample's own steady run (the settle deck's second run, in the same
# ngspice session, so on the same die). SAMPLES_FLAGS come last, so that they override:
# SAMPLES_FLAGS=--no-run tabulates the last run again without simulating, and e.g.
# SAMPLES_FLAGS="--samples 2 --corners tt -j 2 --runs DIR --out FILE" is a short trial.
MISMATCH := mismatch/ptat_bias_mismatch.toml
# The release comparator may let vgp pass its final level by at most nUT ln 1.5, about 14 mV (M4
# at 1.5 times its final current, the out0 peak row's bound).
VGP_OVER_MAX := 14

startup-mc: layout
	$(PYTHON) scripts/samples.py --config $(MISMATCH) --bench blk_startup --corners tt ff_hot \
	  --samples 50 --figures t_release_us t_kick_end_us vgp_over_mv kick_over_iref q_vn_pc q_vgp_pc \
	  istart_na \
	  --bound vgp_over_mv tt $(VGP_OVER_MAX) --bound vgp_over_mv ff_hot $(VGP_OVER_MAX) \
	  --title "Start-up over mismatch" --out doc/mismatch_startup.md $(SAMPLES_FLAGS)

powerup-mc: layout
	$(PYTHON) scripts/samples.py --config $(MISMATCH) --bench settle --corners tt ss_cold \
	  --samples 20 --at vdd=1.62 -j 5 \
	  --figures settle_us first_current_us vr_peak_mv vr_peak_ratio out0_peak_nA out0_peak_ratio \
	  kick_max_v fast_max_v final_nA steady_nA final_vs_steady_pct \
	  --bound settle_us tt 112 --bound settle_us ss_cold 112 \
	  --title "Power-up over mismatch (1.62 V)" --out doc/mismatch_powerup.md $(SAMPLES_FLAGS)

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
	$(PYTHON) scripts/samples.py --config $(MISMATCH) --bench trim --corners tt ff_hot ss_cold \
	  --samples 10 -j 4 --figures untrimmed_err_pct code iref_trimmed_nA trim_err_pct c1_step_max_pct c1_step_min_pct \
	  --bound c1_step_max_pct tt 2 --bound c1_step_max_pct ff_hot 2 --bound c1_step_max_pct ss_cold 2 \
	  --title "Trim search over mismatch" --out doc/mismatch_trim.md $(SAMPLES_FLAGS)

# The README's table of results and the datasheet's curves, from the last `make signoff`.
results:
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
