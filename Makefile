PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG := signoff/incaster.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := incaster_iref incaster_vga incaster_core incaster_match incaster_decap
DRAWN := incaster_core incaster_iref incaster_vga incaster_match incaster_decap
# the models configuration, then each drawn cell's own
CONFIGS = $(CONFIG) $(DRAWN:%=signoff/%.toml)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CTRL_PORTS := CLK EN GAIN0 GAIN1 GAIN2 GAIN3 BIAS_EN VGA_EN PA_EN READY T1 T2 T3 T4 T5 T6 T7 T8 VDD VSS

BENCH ?= tx
CORNER ?= tt


.PHONY: all netlists ctrl logic flow layout layout-png datasheet-plots sim run check test pending time-system time-bench \
	system-transistors model-params im3-transistors skew clean

all: netlists ctrl layout

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

netlists: $(NETLISTS)

ctrl: build/ctrl/incaster_ctrl.spice build/ctrl/incaster_ctrl.vvp

# leaf schematics
# xschem can exit 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# drawn cells, from the kit's device generators, each in a folder of its own for its generated devices
# each script also prints Magic's full-rule DRC, one line a rule that fails
build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout/$*
	rm -f $@
	cd build/layout/$* && LAYOUT_OUT=. magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no layout; see build/layout/$*/magic.log" >&2; exit 1; }
	@! grep '^drc:' build/layout/$*/magic.log
	cp build/layout/$*/$*.gds $@

# each cell as simulated: its flattened copy extracted, with identical parallel devices merged and named as in the
# schematic, and couplings below 0.5 fF moved to ground at both ends
build/layout/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract_merged.tcl scripts/merged_netlist.py
	cd build/layout/$* && LAYOUT_OUT=. LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/extract_merged.tcl > extract.log 2>&1
	$(PYTHON) scripts/merged_netlist.py build/layout/$*/$*.merged.spice $@ --cell $* --schematic build/netlist/$*.spice \
	  --ground VSS --threshold 0.5e-15 --ports "$$(sed -n 's/^\*\*\.subckt [^ ]* //p' build/netlist/$*.spice)"

# pictures of the drawn cells for doc/, committed, made again by this target
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout-png: $(DRAWN:%=build/layout/%.gds) scripts/layout_png.py
	for cell in $(DRAWN); do $(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# datasheet curves from the last sign-off run, committed, made again by this target
datasheet-plots: scripts/datasheet_plots.py
	$(PYTHON) scripts/datasheet_plots.py build/signoff/incaster/spec doc/plots

# sequencer, synthesised and written as kit cells
build/ctrl/incaster_ctrl.json: rtl/incaster_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	CTRL_OUT=$(@D) TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl -l $(@D)/synth.log

build/ctrl/incaster_ctrl.spice: build/ctrl/incaster_ctrl.json scripts/ctrl_to_spice.py
	$(PYTHON) scripts/ctrl_to_spice.py $< $(CELL_SPICE) $@ --ports "$(CTRL_PORTS)"

# sequencer for co-simulation, the kit's functional cell models with a unit delay
build/ctrl/incaster_ctrl.vvp: build/ctrl/incaster_ctrl.json rtl/incaster_ctrl_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s incaster_ctrl_cosim -o $@ \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v build/ctrl/incaster_ctrl.v rtl/incaster_ctrl_cosim.sv

# sequencer bench in Icarus, and the stock flow on the sequencer
logic: ctrl
	signoff sim $(CONFIG) logic --out build/sim/logic

flow:
	signoff sim $(CONFIG) flow --out build/sim/flow

# one bench at one corner, while designing
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# whole sign-off run
run: all
	@failed=""; for config in $(CONFIGS); do signoff run $$config || failed="$$failed $$config"; done; \
	  test -z "$$failed" || { echo "failed:$$failed" >&2; exit 1; }

pending:
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

test:
	$(PYTHON) -m pytest -q tests

check: all
	@failed=""; for config in $(CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %U s user, %S s system, %e s elapsed" signoff run $$config || failed="$$failed $$config"; \
	done; test -z "$$failed" || { echo "failed:$$failed" >&2; exit 1; }
	@$(MAKE) --no-print-directory pending
	$(PYTHON) -m pytest -q tests

# CPU time of the whole-circuit run, at ss_cold unless TIME_CORNER says otherwise
TIME_CORNER ?= ss_cold
time-system: all
	@mkdir -p build/timing
	/usr/bin/time -v -o build/timing/system_$(TIME_CORNER).txt signoff sim $(CONFIG) system --corner $(TIME_CORNER) --samples 0
	@grep -E "User time|System time|Elapsed" build/timing/system_$(TIME_CORNER).txt

# CPU time of one bench at one corner
time-bench: all
	@mkdir -p build/timing
	/usr/bin/time -v -o build/timing/$(BENCH)_$(CORNER).txt signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0
	@grep -E "User time|System time|Elapsed" build/timing/$(BENCH)_$(CORNER).txt

# the whole-circuit run at tt with the sequencer on transistors, to compare with the co-simulated one
system-transistors: all
	@mkdir -p build/timing
	/usr/bin/time -v -o build/timing/system_transistors_tt.txt signoff sim $(CONFIG) system_transistors --corner tt --samples 0
	@grep -E "User time|System time|Elapsed" build/timing/system_transistors_tt.txt

# parameter files of the real-number model, from the model bench at every corner, three at once
MODEL_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
model-params: all
	@mkdir -p build/model model/params
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 3 -I CORNER sh -c \
	  'signoff sim $(CONFIG) model --corner CORNER --samples 0 --out build/model/CORNER > build/model/CORNER.log 2>&1'
	@for corner in $(MODEL_CORNERS); do \
	  file=build/model/$$corner/spec/model/$$corner/incaster_$$corner.params; \
	  test -s $$file || { echo "no parameters at $$corner, see build/model/$$corner.log" >&2; exit 1; }; \
	  { echo "# generated by make model-params, every cell extracted"; cat $$file; } > model/params/incaster_$$corner.params; \
	  grep -h "^model " build/model/$$corner.log; \
	done

# two tones through the whole path on transistors at CORNER, set from the model for -9 dBm a tone
# each corner keeps its own run folder and timing file, so corners can run side by side once all is built
im3-transistors: all
	@mkdir -p build/timing
	/usr/bin/time -v -o build/timing/im3_transistors_$(CORNER).txt signoff sim $(CONFIG) im3_transistors \
	  --corner $(CORNER) --samples 0 -j 1 --out build/im3_transistors/$(CORNER)
	@grep -E "User time|System time|Elapsed" build/timing/im3_transistors_$(CORNER).txt

# tx at the skewed process corners, outside CI, at both temperature ends of each supply end
# passives follow the supply as in the locked corners, high at 1.62 V and low at 1.98 V.
# startup and loop at ff with high passives and ss with low passives, at both supply and temperature ends.
# Rows held at tt alone (output_current, supply_current) print as missed here and are not judged.
SKEW_CONFIG := benches/incaster_skew.toml
skew: all
	@mkdir -p build/skew
	signoff sim $(SKEW_CONFIG) tx --corner sf_low,fs_low --samples 0 -j 2 --at vdd=1.62 --at temp=-40,85 \
	  --out build/skew/low > build/skew/low.log 2>&1 || true
	signoff sim $(SKEW_CONFIG) tx --corner sf_high,fs_high --samples 0 -j 2 --at vdd=1.98 --at temp=-40,85 \
	  --out build/skew/high > build/skew/high.log 2>&1 || true
	signoff sim $(SKEW_CONFIG) startup --corner ff_high_passives,ss_low_passives --samples 0 -j 2 \
	  --at vdd=1.62,1.98 --at temp=-40,85 --out build/skew/startup > build/skew/startup.log 2>&1 || true
	signoff sim $(SKEW_CONFIG) loop --corner ff_high_passives,ss_low_passives --samples 0 -j 2 \
	  --at vdd=1.62,1.98 --at temp=-40,85 --out build/skew/loop > build/skew/loop.log 2>&1 || true
	@grep -h "^tx " build/skew/low.log build/skew/high.log
	@grep -h "^startup \|^loop " build/skew/startup.log build/skew/loop.log
	@test "$$(cat build/skew/low.log build/skew/high.log | grep -c '^tx .*balun_margin_v=')" -eq 8 \
	  || { echo "skew: a run printed no figures, see build/skew/*.log" >&2; exit 1; }
	@test "$$(grep -c '^startup .*settle_ns=' build/skew/startup.log)" -eq 8 \
	  || { echo "skew: a start-up run printed no figure, see build/skew/startup.log" >&2; exit 1; }
	@test "$$(grep -c '^loop .*peak_db=' build/skew/loop.log)" -eq 8 \
	  || { echo "skew: a loop run printed no figure, see build/skew/loop.log" >&2; exit 1; }

clean:
	rm -rf build
