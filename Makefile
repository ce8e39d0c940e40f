# pocketbuffer

CELLS := pb_bias pb_reference pb_biasctl pb_input pb_cmfb pb_output pb_power
CONFIG := signoff/pocketbuffer.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
CORNERS := tt slow_cold slow_hot fast_hot

# every leaf with a layout script, then the channel macro that places them; primitives.tcl
# holds the shapes that they share
MACROS := pb_channel
LEAF_LAYOUTS := $(filter-out primitives $(MACROS),$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(LEAF_LAYOUTS) $(MACROS)
CHANNEL_LEAVES := pb_power pb_input pb_cmfb pb_output

NETLISTS := $(CELLS:%=build/%.spice)
SCHEMATIC_PNGS := $(CELLS:%=doc/plots/%_schematic.png)

.PHONY: all netlists layout model rules layout-png schematic-png example test check signoff typical gmb op wake-long abut \
	follow-cm schematic-figures crossings mismatch array-samples supply-rejection model-follow model-records datasheet-plots clean

all: netlists layout model

# netlist the drawn schematics with xschem
netlists: $(NETLISTS)

build/%.spice: schematics/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# draw the leaves and the channel; the scripts of pb_input and pb_cmfb also write the drawn wells'
# junctions as subcircuits, which pb_fdda and pb_array4 place on each channel
layout: $(LAYOUTS:%=build/%.gds)

build/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@ || { echo "magic wrote no GDS for $*"; exit 1; }

# the channel reads its leaves' GDS, so it is redrawn whenever one of them is
build/pb_channel.gds: layout/pb_channel.tcl layout/primitives.tcl $(CHANNEL_LEAVES:%=build/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@ || { echo "magic wrote no GDS for pb_channel"; exit 1; }

build/pb_input_wells.sp: build/pb_input.gds
	@grep -q '^\.subckt pb_input_wells ' $@ 2>/dev/null || { echo "magic wrote no subcircuit pb_input_wells of well junctions"; exit 1; }

build/pb_cmfb_wells.sp: build/pb_cmfb.gds
	@grep -q '^\.subckt pb_cmfb_wells ' $@ 2>/dev/null || { echo "magic wrote no subcircuit pb_cmfb_wells of well junctions"; exit 1; }

# compile the Verilog-A model of the buffer
model: build/pocketbuffer.osdi

build/pocketbuffer.osdi: model/pocketbuffer.va
	@mkdir -p build
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no OSDI for $<"; exit 1; }

# own measurement of LU.b and the wide-line spacing on every drawn GDS; a violation fails.
# pb_cmfb holds PMOS in wells only, so LU.b finds no N+ there and is told to expect none.
NO_NPLUS := pb_cmfb
rules: layout
	for cell in $(LAYOUTS); do \
	  case " $(NO_NPLUS) " in *" $$cell "*) lu_flags=--no-nplus ;; *) lu_flags= ;; esac; \
	  $(PYTHON) tools/rule_lu_b.py build/$$cell.gds $$cell $$lu_flags || exit 1; \
	  $(PYTHON) tools/rule_wide_space.py build/$$cell.gds $$cell || exit 1; \
	done

# two channels side by side, their shared tracks joined at the abutment, through the kit's DRC deck
abut: build/pb_channel.gds
	@mkdir -p doc/results
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/abut_channels.tcl
	@test -s build/pb_channel_pair.gds || { echo "magic wrote no GDS for the channel pair"; exit 1; }
	{ echo "# written by make abut"; $(PYTHON) tools/kit_drc.py build/pb_channel_pair.gds pb_channel_pair 2>&1; \
	  echo "kit_drc ended with status $$?"; } | tee doc/results/abut.txt
	@grep -q "^kit_drc: 0 violations" doc/results/abut.txt

# pictures of the drawn leaves
layout-png: layout
	for cell in $(LAYOUTS); do \
	  $(PYTHON) tools/plot_layout.py build/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# pictures of the leaf schematics; xschem draws them through X, so this needs xvfb-run (Debian package xvfb) and Pillow
schematic-png: $(SCHEMATIC_PNGS)

doc/plots/%_schematic.png: schematics/%.sch tools/schematic_png.py
	$(PYTHON) tools/schematic_png.py $< $@

# example testbench of the buffer's symbol, run from the root because pb_fdda includes the drawn wells by a relative path
example: netlists layout build/pocketbuffer_tb.spice
	ngspice -b build/pocketbuffer_tb.spice

test:
	$(PYTHON) -m pytest -q

signoff: netlists layout model
	signoff run $(CONFIG)

# the project's test command: measurement tests and rule scripts, then every configuration side
# by side, since none reads another's results, then the well junction count on the decks that
# the buffer's and the array's runs simulated
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
check: netlists layout model rules
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory -j $(words $(CONFIGS)) $(CONFIGS:%=signoff-run/%)
	$(PYTHON) -m pytest -q tests/decks

# one configuration's sign-off, its log printed whole when it ends, with its wall and CPU time
signoff-run/%: netlists layout model
	@mkdir -p build/logs
	@echo "check: signoff run signoff/$*.toml"
	@bash -c 'TIMEFORMAT="check: signoff/$*.toml took %R s wall, %U s user, %S s system"; \
	  time signoff run signoff/$*.toml > build/logs/$*.log 2>&1' 2> build/logs/$*.time; status=$$?; \
	  cat build/logs/$*.log build/logs/$*.time; echo "check: signoff/$*.toml ended with status $$status"; exit $$status

# whole buffer at typical: bandwidth, common-mode-to-differential gain, wake time
typical: netlists layout
	$(SIM) closed_loop --corner tt
	$(SIM) cmrr --corner tt
	$(SIM) wake --corner tt

# body transconductance of one input device
gmb: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make gmb"; \
	  for corner in tt slow_hot; do $(SIM) gmb --corner $$corner 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; done; } \
	  | tee doc/results/gmb.txt

# operating point at the headroom corners
op: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make op"; \
	  for corner in slow_hot fast_hot slow_cold; do $(SIM) op --corner $$corner 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; done; \
	  $(SIM) op --corner slow_cold --at vic=0.45 2>&1 || echo "signoff sim ended non-zero at slow_cold, vic=0.45 (a row missed or a run failed)"; \
	  $(SIM) op --corner fast_hot --at vic=0.35 2>&1 || echo "signoff sim ended non-zero at fast_hot, vic=0.35 (a row missed or a run failed)"; } \
	  | tee doc/results/op.txt

# wake after a 10 ms power-down
wake-long: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make wake-long"; \
	  for corner in tt slow_cold slow_hot fast_hot; do \
	    $(SIM) wake --corner $$corner --at toff=0.01 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; \
	  done; } | tee doc/results/wake_long.txt

# follow at an input common mode away from vcm; the result is recorded even when a run fails
follow-cm: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make follow-cm"; \
	  for corner in tt slow_cold slow_hot fast_hot; do \
	    $(SIM) follow --corner $$corner --at vic=0.36,0.44 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; \
	  done; } | tee doc/results/follow_cm.txt

# schematic column: every row's bench at its corners with the drawn leaves' wire estimates in place
ROW_BENCHES := closed_loop loop_dm loop_cm cmrr wake input_current powerdown quiescent follow powerup noise offset duty model
schematic-figures: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make schematic-figures"; \
	  for bench in $(ROW_BENCHES); do \
	    $(SIM) $$bench --schematic --at schematic_wires=1 --out build/schematic 2>&1 || echo "signoff sim ended non-zero on $$bench (a row missed or a run failed)"; \
	  done; } | tee doc/results/schematic.txt

# each block's shortest bench at the crossings of the ranges; failures are recorded too
CROSS_BENCHES := input_current loop_dm loop_cm closed_loop quiescent powerdown wake
crossings: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make crossings"; \
	  for bench in $(CROSS_BENCHES); do \
	    for run in "slow_cold --at vdd=0.63" "fast_hot --at vdd=0.57" "fast_hot --at temp=0" "slow_hot --at vdd=0.63"; do \
	      $(SIM) $$bench --corner $$run --out build/crossings 2>&1 || echo "signoff sim ended non-zero: $$bench at $$run (a row missed or a run failed)"; \
	    done; \
	    for corner in ss_bcs ff_wcs; do \
	      signoff sim crossings/crossings.toml $$bench --corner $$corner --out build/crossings 2>&1 || echo "signoff sim ended non-zero: $$bench at $$corner (a row missed or a run failed)"; \
	    done; \
	  done; } | tee doc/results/crossings.txt

# offset and cmrr over 300 mismatch samples at tt, each summarised over its sample runs, failed runs listed
mismatch: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make mismatch"; \
	  $(SIM) offset --corner tt --samples 300 --out build/mismatch/offset 2>&1 || echo "signoff sim ended non-zero on offset (a sample failed to run)"; \
	  $(PYTHON) tools/sample_summary.py build/mismatch/offset/spec/offset vos_mv 2>&1; \
	  $(SIM) cmrr --corner tt --samples 300 --out build/mismatch/cmrr 2>&1 || echo "signoff sim ended non-zero on cmrr (a sample missed or a run failed)"; \
	  $(PYTHON) tools/sample_summary.py build/mismatch/cmrr/spec/cmrr cmrr_db --min 30 2>&1; } \
	  | tee doc/results/mismatch.txt

# the array's crosstalk and neighbour switching over 8 mismatch samples at tt and slow_hot,
# each summarised over its sample runs, failed runs listed
ARRAY_SAMPLE_BENCHES := x4_crosstalk x4_neighbour
array-samples: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make array-samples"; \
	  for corner in tt slow_hot; do \
	    for bench in $(ARRAY_SAMPLE_BENCHES); do \
	      signoff sim signoff/pocketbuffer_x4.toml $$bench --corner $$corner --samples 8 --out build/array_samples/$$corner/$$bench 2>&1 \
	        || echo "signoff sim ended non-zero on $$bench at $$corner (a sample missed or a run failed)"; \
	    done; \
	    $(PYTHON) tools/sample_summary.py build/array_samples/$$corner/x4_crosstalk/spec/x4_crosstalk xtalk_db --max -60 2>&1; \
	    $(PYTHON) tools/sample_summary.py build/array_samples/$$corner/x4_neighbour/spec/x4_neighbour dev_mv --max 1 2>&1; \
	  done; } | tee doc/results/array_samples.txt

# supply rejection at 50 Hz and 1 kHz at every corner over 30 mismatch samples
SUPPLY_FIGURES := psrr_dm_50_db psrr_dm_1k_db psrr_cm_50_db psrr_cm_1k_db
supply-rejection: netlists layout
	@mkdir -p doc/results
	{ echo "# written by make supply-rejection"; \
	  for corner in $(CORNERS); do \
	    $(SIM) supply_rejection --corner $$corner --samples 30 --out build/supply_rejection/$$corner 2>&1 \
	      || echo "signoff sim ended non-zero at $$corner (a run failed)"; \
	    for figure in $(SUPPLY_FIGURES); do \
	      $(PYTHON) tools/sample_summary.py build/supply_rejection/$$corner/spec/supply_rejection $$figure 2>&1; \
	    done; \
	  done; } | tee doc/results/supply_rejection.txt

# the model against the transistors' follow record at input common modes away from vcm
model-follow: netlists layout model
	@mkdir -p doc/results
	{ echo "# written by make model-follow"; \
	  for corner in $(CORNERS); do \
	    $(SIM) model_follow -j 1 --corner $$corner --at vic=0.36,0.44 --out build/model_follow/$$corner 2>&1 \
	      || echo "signoff sim ended non-zero at $$corner (a run failed)"; \
	    for run in build/model_follow/$$corner/spec/model_follow/*/; do \
	      echo "$$run"; grep -E "^(transistor|model)_|_diff_" $$run/command.log || echo "no figures in $$run"; \
	    done; \
	  done; } | tee doc/results/model_follow.txt

# model records too long for the transistors: gain against input common mode, distortion
# against amplitude and a long full-scale spectrum; the gain table for the datasheet goes to build/
model-records: netlists layout model
	@mkdir -p doc/results/model
	{ echo "# written by make model-records"; \
	  for corner in $(CORNERS); do \
	    $(SIM) model_records -j 1 --corner $$corner --out build/model_records/$$corner 2>&1 \
	      || echo "signoff sim ended non-zero at $$corner (a run failed)"; \
	  done; \
	  $(PYTHON) -m pbmodel.collect build/model_records doc/results/model build/model_gain_cm.csv 2>&1 \
	    || echo "some records are missing"; } | tee doc/results/model_records.txt

# datasheet plots into doc/plots, drawn from runs made elsewhere: the sign-off run (make signoff,
# i.e. signoff run signoff/pocketbuffer.toml), the CMRR samples (make mismatch) and the model's
# gain records (make model-records); name a few in DATASHEET_PLOTS to draw only those
DATASHEET_PLOTS ?=
datasheet-plots:
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_PLOTS)

clean:
	rm -rf build
