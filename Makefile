CELLS    := lna_core bias_ref ldo detector test_mux
DRAWN    := lna_core bias_ref test_mux detector ldo
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG   := signoff/spelt.toml
PYTHON_EXE ?= python3
REVIEW   := benches/review/review.toml
CROSSINGS := ss_cold_bcs ff_hot_low ss_hot_low ff_cold_high tt_wcs_hbtb tt_bcs_hbtw
SHORTEST := sparam noise bias_ref_dc ldo_dc_ac detector_vce test_mux_ron

# A review run at one corner, with more flags in the third argument; its log is $(call log,BENCH,CORNER)
review_sim = signoff sim $(REVIEW) $(1) --corner $(2) --samples 0 $(3) > /dev/null || { echo "$(1) at $(2) failed"; exit 1; }
log = build/signoff/review.sim.$(1)/spec/$(1)/$(2)/run.log

export PDK := ihp-sg13g2

.PHONY: sim-schematic netlist model layout extracted layout-plot lvs-netlist kit-rules sim test tests plots plots-model crossings review review-zin review-noise review-hbt-dc review-ldo-hot review-feed review-mux review-step review-current-density clean

# LEAF NETLISTS
netlist: $(CELLS:%=build/%.spice)

build/%.spice: schematics/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# VERILOG-A MODEL
model: build/spelt.osdi

build/spelt.osdi: model/spelt.va
	@mkdir -p build
	openvaf $< -o $@

# LVS NETLIST
# Wire-load capacitors marked lvs_ignore stay out of the netlist that LVS compares.
lvs-netlist: $(DRAWN:%=build/lvs/%.spice)

build/lvs/%.spice: schematics/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# DRAWN CELLS
layout: $(DRAWN:%=build/%.gds) $(DRAWN:%=build/lvs/%.spice)

build/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The extraction that the macro simulates: Magic's, with each MOS device's
# fingers merged back into one instance, so that a long transient spends its
# time on the schematic's device count. signoff checks it against the schematic
# and Magic's capacitance.
extracted: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/%.gds build/lvs/%.spice layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/$*.spice $@

layout-plot: $(DRAWN:%=build/%.gds)
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plots/layout.py build/$$cell.gds doc/layout_$$cell.png || exit 1; done

# Our own measurement of LU.b and the wide-line spacing rules
kit-rules: $(DRAWN:%=build/%.gds)
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/kit_rules.py build/$$cell.gds || exit 1; done

# MAIN FIGURES AT TT
sim: netlist
	@for bench in macro sparam noise; do \
	  signoff sim $(CONFIG) $$bench --corner tt | grep -E "^$$bench tt:" || exit 1; \
	done

# The macro with lna_core's schematic and its wire loads, which the LVS netlist leaves out:
# make sim-schematic BENCH=sparam CORNER=ss_cold
BENCH  ?= sparam
CORNER ?= tt
build/schematic.toml: signoff/spelt.toml signoff/spelt.cells.toml
	sed 's|build/lvs/lna_core.spice|build/lna_core.spice|' signoff/spelt.cells.toml > build/schematic.cells.toml
	sed 's|signoff/spelt.cells.toml|build/schematic.cells.toml|' $< > $@

sim-schematic: netlist build/schematic.toml
	signoff sim build/schematic.toml $(BENCH) --corner $(CORNER) --samples 0 --schematic

# TESTS AND SIGN-OFF
tests: model
	tclsh tests/run.tcl

# The macro, its bias loop, its detector at the slow hot corner, then each drawn cell's own configuration
test: netlist layout model tests kit-rules extracted
	status=0; \
	for config in $(CONFIG) signoff/helper_loop.toml signoff/detector_hot.toml $(DRAWN:%=signoff/%.toml); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	[ $$status -eq 0 ]

# PLOTS FOR THE DOCUMENTS, outside CI
# One sign-off run of a bench at the three corners, two at a time; each corner's folder is $(call plot_run,BENCH,CORNER)
plot_sim = signoff sim $(CONFIG) $(1) --corner tt,ss_cold,ff_hot --samples 0 -j 2 > /dev/null || { echo "$(1) failed"; exit 1; }
plot_run = build/signoff/spelt.sim.$(1)/spec/$(1)/$(2)

plots: netlist layout
	@mkdir -p build/plots
	@for bench in sparam noise psrr replica detector; do $(call plot_sim,$$bench); done
	@for corner in tt ss_cold ff_hot; do \
	  cp $(call plot_run,sparam,$$corner)/sparam_band.txt build/plots/sparam_$$corner.txt; \
	  cp $(call plot_run,sparam,$$corner)/sparam_low_band.txt build/plots/sparam_low_$$corner.txt; \
	  cp $(call plot_run,noise,$$corner)/noise_band.txt build/plots/noise_$$corner.txt; \
	  cp $(call plot_run,psrr,$$corner)/psrr.txt build/plots/psrr_$$corner.txt; \
	  tclsh doc/plots/detector.tcl $(call plot_run,detector,$$corner) $(call plot_run,replica,$$corner) \
	    build/plots/detector_$$corner.txt || exit 1; \
	done
	gnuplot doc/plots/sparam.gp
	gnuplot doc/plots/sparam_modes.gp
	gnuplot doc/plots/noise.gp
	gnuplot doc/plots/psrr.gp
	gnuplot doc/plots/detector.gp

# The model's gain against input power in both modes, from its parameters at tt,
# and the transistors' low-gain sweep at tt
plots-model: netlist model
	@mkdir -p build/plots
	signoff sim $(CONFIG) model --corner tt > build/plots/model_tt.txt || { cat build/plots/model_tt.txt; exit 1; }
	signoff sim $(CONFIG) compression --corner tt > build/plots/compression_tt.txt || { cat build/plots/compression_tt.txt; exit 1; }
	cp build/signoff/spelt.sim.model/spec/model/tt/spelt.params build/plots/spelt_tt.params
	cp build/signoff/spelt.sim.compression/spec/compression/tt/compression_low.txt build/plots/transistors_compression_low.txt
	tclsh model/compression.tcl build/plots/spelt_tt.params > build/plots/model_compression.txt
	gnuplot doc/plots/compression.gp

# CROSSINGS, outside CI: each block's shortest bench and the LNA's sparam and noise
crossings: netlist
	@{ echo "# make crossings: signoff sim $(REVIEW) BENCH --corner CORNER --samples 0, lna_core extracted and the other cells schematic"; \
	  for corner in $(CROSSINGS); do \
	    for bench in $(SHORTEST); do \
	      signoff sim $(REVIEW) $$bench --corner $$corner --samples 0 | grep -E "^$$bench $$corner:" \
	        || { echo "$$bench at $$corner failed"; exit 1; }; \
	    done; \
	  done; } > runs/crossings.txt
	@cat runs/crossings.txt

# DESIGN REVIEW RUNS, outside CI; each writes its record under runs/
review: review-zin review-noise review-hbt-dc review-ldo-hot review-feed review-mux review-step review-current-density

review-zin: netlist
	@{ echo "# make review-zin: signoff sim $(REVIEW) zin_base --corner CORNER --schematic, the core as its LVS netlist, since the bench probes Q1 by name"; \
	  for corner in tt tt_hbtw tt_hbtb; do \
	    $(call review_sim,zin_base,$$corner,--schematic); \
	    echo "## $$corner (frequency, Re, Im of the impedance into Q1's bases, ohm)"; \
	    grep -E '^stopper_ohm' $(call log,zin_base,$$corner); \
	    awk '/^Index/ {on = 1; next} on && /^[0-9]/ {print $$2, $$3, $$4} /^$$/ {on = 0}' $(call log,zin_base,$$corner); \
	  done; } > runs/zin_base.txt
	@cat runs/zin_base.txt

review-noise: netlist
	@{ echo "# make review-noise: signoff sim $(REVIEW) noise_parts --corner CORNER --schematic, the core as its LVS netlist, so that devices keep their names"; \
	  for corner in tt ff_hot; do \
	    $(call review_sim,noise_parts,$$corner,--schematic); \
	    echo "## $$corner: share of the macro's own output noise power at 2.44 GHz (the source is noiseless), largest first"; \
	    grep -E '^nf_db' $(call log,noise_parts,$$corner) | head -1; \
	    awk -F' = ' '/^onoise_spectrum/ {total = $$2} /^onoise_[a-z]/ && !/spectrum|total/ {name = substr($$1, 8); last = name; sub(/.*\./, "", last); if (name ~ / / || last ~ /_/) next; gsub(/xq1u[0-9]+/, "xq1u*", name); gsub(/xq2\[[0-9]+\]/, "xq2[*]", name); part[name] += $$2^2} \
	      END {for (name in part) printf "%6.2f %%  %s\n", 100 * part[name] / total^2, name}' \
	      $(call log,noise_parts,$$corner) | sort -rn | head -12; \
	  done; } > runs/noise_contributions.txt
	@cat runs/noise_contributions.txt

review-hbt-dc: netlist
	@{ echo "# make review-hbt-dc: signoff sim $(REVIEW) hbt_dc --corner CORNER"; \
	  for corner in tt ss_cold ff_hot ss_hot_low ff_hot_low tt_cold tt_hot tt_wcs tt_bcs; do \
	    $(call review_sim,hbt_dc,$$corner); \
	    echo "## $$corner"; \
	    grep -E '^(vreg_v|vce_[a-z0-9_]+) = ' $(call log,hbt_dc,$$corner) | paste -sd' ' | sed 's/vreg_v/\nvreg_v/g'; \
	    grep -c 'exceeded' $(call log,hbt_dc,$$corner) | sed 's/^/safe-operating warnings: /'; \
	  done; } > runs/hbt_dc.txt
	@cat runs/hbt_dc.txt

review-step: netlist
	@{ echo "# make review-step: signoff sim $(REVIEW) integration_step --corner tt, a -40 dBm tone read from 80 to 100 ns"; \
	  $(call review_sim,integration_step,tt); \
	  grep -E '^gain_[a-z0-9_]+ = ' $(call log,integration_step,tt); } > runs/integration_step.txt
	@cat runs/integration_step.txt

review-ldo-hot: netlist
	@{ echo "# make review-ldo-hot: signoff sim $(REVIEW) BENCH --corner CORNER, then the start-up post"; \
	  for corner in ss_hot_low ff_hot_low; do \
	    for bench in psrr ldo_loop startup; do \
	      $(call review_sim,$$bench,$$corner); \
	    done; \
	    echo "## $$corner"; \
	    grep -hE '^(psrr_100k_db|psrr_10m_db|pm_deg|gm_db|vreg_v|vreg_peak_v|ic1_ma) *= ' \
	      $(call log,psrr,$$corner) $(call log,ldo_loop,$$corner) $(call log,startup,$$corner) | awk '{print $$1, $$3}'; \
	    SIGNOFF_DIR=$(dir $(call log,startup,$$corner)) tclsh meas/startup_settle.tcl startup.txt 10e-6 39.9e-6 80e-6 110e-6; \
	  done; } > runs/ldo_hot.txt
	@cat runs/ldo_hot.txt

review-feed: netlist
	@{ echo "# make review-feed: signoff sim $(REVIEW) ldo_loop_feed --corner CORNER and q1_temperature --corner tt, both --schematic, since they reach devices by name"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(call review_sim,ldo_loop_feed,$$corner,--schematic); \
	    echo "## $$corner"; grep -E '^feed capacitor' $(call log,ldo_loop_feed,$$corner); \
	  done; \
	  $(call review_sim,q1_temperature,tt,--schematic); \
	  echo "## Q1 current and gm over temperature, tt"; grep -E '^temp ' $(call log,q1_temperature,tt); \
	  } > runs/feed_and_temperature.txt
	@cat runs/feed_and_temperature.txt

review-mux: netlist
	@{ echo "# make review-mux: signoff sim $(REVIEW) mux_states --corner CORNER"; \
	  echo "# atest_ua is the current into the 0 V source while it drives ATEST; atest_v is the pin voltage"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(call review_sim,mux_states,$$corner); \
	    echo "## $$corner"; grep -E '^(forced|pulled) ' $(call log,mux_states,$$corner); \
	  done; } > runs/mux_states.txt
	@cat runs/mux_states.txt

review-current-density: netlist
	@{ echo "# make review-current-density: signoff sim $(REVIEW) current_density --corner CORNER --samples 0 --schematic, then tclsh meas/current_density.tcl on its log"; \
	  echo "# Schematic of every cell, the core as its LVS netlist, since the deck reads resistors by name. DC current is the r3_cmc model's body current 40 us after the supply ramp."; \
	  echo "# Limits are the kit's, in mA per um of drawn width, from its PCell technology parameters."; \
	  for corner in ff_hot ss_cold; do \
	    $(call review_sim,current_density,$$corner,--schematic); \
	    echo "## $$corner"; \
	    grep -E '^vreg_(v|drift_v) ' $(call log,current_density,$$corner) | awk '{print $$1, $$3}' | paste -sd' '; \
	    grep -cE 'jmax|vmax' $(call log,current_density,$$corner) | sed 's/^/resistor model warnings (jmax, vmax): /'; \
	    tclsh meas/current_density.tcl $(call log,current_density,$$corner) || exit 1; \
	  done; } > runs/current_density.txt
	@cat runs/current_density.txt

clean:
	rm -rf build
