CELLS    := lna_core bias_ref ldo detector test_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG   := signoff/spelt.toml
BLOCK    := benches/blocks/run

export PDK := ihp-sg13g2

.PHONY: netlist layout layout-plot lvs-netlist sim test tests plots review review-zin review-noise review-hbt-dc review-ldo-hot review-feed review-mux clean

# LEAF NETLISTS
netlist: $(CELLS:%=build/%.spice)

build/%.spice: schematics/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# LVS NETLIST
# Wire-load capacitors marked lvs_ignore stay out of the netlist that LVS compares.
lvs-netlist: build/lvs/lna_core.spice

build/lvs/%.spice: schematics/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# DRAWN CORE
layout: build/lna_core.gds build/lvs/lna_core.spice

build/lna_core.gds: layout/lna_core.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-plot: build/lna_core.gds
	$(PYTHON_EXE) doc/plots/layout.py build/lna_core.gds doc/layout.png

# MAIN FIGURES AT TT
sim: netlist
	@for bench in macro sparam noise; do \
	  signoff sim $(CONFIG) $$bench --corner tt | grep -E "^$$bench tt:" || exit 1; \
	done

# TESTS AND SIGN-OFF
tests:
	tclsh tests/run.tcl

test: netlist layout tests
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# PLOTS FOR THE DOCUMENTS, outside CI
plots: netlist
	@for corner in tt ss_cold ff_hot; do $(BLOCK) benches/sparam.sp $$corner > /dev/null || exit 1; done
	gnuplot doc/plots/sparam.gp

# DESIGN REVIEW RUNS, outside CI; each writes its record under runs/
review: review-zin review-noise review-hbt-dc review-ldo-hot review-feed review-mux

review-zin: netlist
	@{ echo "# make review-zin: $(BLOCK) benches/review/zin_base.sp CORNER"; \
	  for corner in tt tt_hbtw tt_hbtb; do \
	    $(BLOCK) benches/review/zin_base.sp $$corner > /dev/null || exit 1; \
	    echo "## $$corner (frequency, Re, Im of the impedance into Q1's bases, ohm)"; \
	    grep -E '^stopper_ohm' build/blocks/zin_base_$$corner/run.log; \
	    awk '/^Index/ {on = 1; next} on && /^[0-9]/ {print $$2, $$3, $$4} /^$$/ {on = 0}' build/blocks/zin_base_$$corner/run.log; \
	  done; } > runs/zin_base.txt
	@cat runs/zin_base.txt

review-noise: netlist
	@{ echo "# make review-noise: $(BLOCK) benches/review/noise_parts.sp CORNER"; \
	  for corner in tt ff_hot; do \
	    $(BLOCK) benches/review/noise_parts.sp $$corner > /dev/null || exit 1; \
	    echo "## $$corner: share of the output noise power at 2.44 GHz, largest first"; \
	    grep -E '^nf_db' build/blocks/noise_parts_$$corner/run.log | head -1; \
	    awk -F' = ' '/^onoise_spectrum/ {total = $$2} /^onoise_[a-z]/ && !/spectrum|total/ {name = substr($$1, 8); last = name; sub(/.*\./, "", last); if (name ~ / / || last ~ /_/) next; gsub(/xq1u[0-9]+/, "xq1u*", name); gsub(/xq2\[[0-9]+\]/, "xq2[*]", name); part[name] += $$2^2} \
	      END {for (name in part) printf "%6.2f %%  %s\n", 100 * part[name] / total^2, name}' \
	      build/blocks/noise_parts_$$corner/run.log | sort -rn | head -12; \
	  done; } > runs/noise_contributions.txt
	@cat runs/noise_contributions.txt

review-hbt-dc: netlist
	@{ echo "# make review-hbt-dc: $(BLOCK) benches/review/hbt_dc.sp CORNER"; \
	  for corner in tt ss_cold ff_hot ss_hot ff_hot_low tt_cold tt_hot tt_wcs tt_bcs; do \
	    $(BLOCK) benches/review/hbt_dc.sp $$corner > /dev/null || exit 1; \
	    echo "## $$corner"; \
	    grep -E '^(vreg_v|vce_[a-z0-9_]+) = ' build/blocks/hbt_dc_$$corner/run.log | paste -sd' ' | sed 's/vreg_v/\nvreg_v/g'; \
	    grep -c 'exceeded' build/blocks/hbt_dc_$$corner/run.log | sed 's/^/safe-operating warnings: /'; \
	  done; } > runs/hbt_dc.txt
	@cat runs/hbt_dc.txt

review-ldo-hot: netlist
	@{ echo "# make review-ldo-hot: $(BLOCK) benches/BENCH.sp CORNER, then the start-up post"; \
	  for corner in ss_hot ff_hot_low; do \
	    for bench in psrr ldo_loop startup; do \
	      $(BLOCK) benches/$$bench.sp $$corner > /dev/null || exit 1; \
	    done; \
	    echo "## $$corner"; \
	    grep -hE '^(psrr_100k_db|psrr_10m_db|pm_deg|gm_db|vreg_v|vreg_peak_v|ic1_ma) *= ' \
	      build/blocks/psrr_$$corner/run.log build/blocks/ldo_loop_$$corner/run.log build/blocks/startup_$$corner/run.log | awk '{print $$1, $$3}'; \
	    SIGNOFF_DIR=build/blocks/startup_$$corner tclsh meas/startup_settle.tcl startup.txt 10e-6 39.9e-6 80e-6 110e-6; \
	  done; } > runs/ldo_hot.txt
	@cat runs/ldo_hot.txt

review-feed: netlist
	@{ echo "# make review-feed: $(BLOCK) benches/review/ldo_loop_feed.sp CORNER and benches/review/q1_temperature.sp tt"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(BLOCK) benches/review/ldo_loop_feed.sp $$corner > /dev/null || exit 1; \
	    echo "## $$corner"; grep -E '^feed capacitor' build/blocks/ldo_loop_feed_$$corner/run.log; \
	  done; \
	  $(BLOCK) benches/review/q1_temperature.sp tt > /dev/null || exit 1; \
	  echo "## Q1 current and gm over temperature, tt"; grep -E '^temp ' build/blocks/q1_temperature_tt/run.log; \
	  } > runs/feed_and_temperature.txt
	@cat runs/feed_and_temperature.txt

review-mux: netlist
	@{ echo "# make review-mux: $(BLOCK) benches/review/mux_states.sp CORNER"; \
	  echo "# atest_ua is the current into the 0 V source while it drives ATEST; atest_v is the pin voltage"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(BLOCK) benches/review/mux_states.sp $$corner > /dev/null || exit 1; \
	    echo "## $$corner"; grep -E '^(forced|pulled) ' build/blocks/mux_states_$$corner/run.log; \
	  done; } > runs/mux_states.txt
	@cat runs/mux_states.txt

clean:
	rm -rf build
