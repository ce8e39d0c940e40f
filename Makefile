# pocketbuffer

CELLS := pb_bias pb_input pb_cmfb pb_output pb_power
CONFIG := signoff/pocketbuffer.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

NETLISTS := $(CELLS:%=build/%.spice)
SCHEMATICS := $(CELLS:%=schematics/%.sch)

.PHONY: all netlists schematics test check signoff typical gmb op wake-long follow-cm clean

all: netlists

# type out schematics from their netlists
schematics: $(SCHEMATICS)

schematics/%.sch: schematics/src/%.cir tools/netlist_to_sch.py
	$(PYTHON) tools/netlist_to_sch.py $< $@

# netlist the schematics with xschem
netlists: $(NETLISTS)

build/%.spice: schematics/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test:
	$(PYTHON) -m pytest -q

signoff: netlists
	signoff run $(CONFIG)

# the project's test command: measurement tests, then every configuration
check: netlists
	$(PYTHON) -m pytest -q
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# whole buffer at typical: bandwidth, common-mode-to-differential gain, wake time
typical: netlists
	$(SIM) closed_loop --corner tt
	$(SIM) cmrr --corner tt
	$(SIM) wake --corner tt

# body transconductance of one input device
gmb: netlists
	@mkdir -p doc/results
	{ echo "# written by make gmb"; \
	  for corner in tt slow_hot; do $(SIM) gmb --corner $$corner 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; done; } \
	  | tee doc/results/gmb.txt

# operating point at the headroom corners
op: netlists
	@mkdir -p doc/results
	{ echo "# written by make op"; \
	  for corner in slow_hot fast_hot slow_cold; do $(SIM) op --corner $$corner 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; done; \
	  $(SIM) op --corner slow_cold --at vic=0.45 2>&1 || echo "signoff sim ended non-zero at slow_cold, vic=0.45 (a row missed or a run failed)"; \
	  $(SIM) op --corner fast_hot --at vic=0.35 2>&1 || echo "signoff sim ended non-zero at fast_hot, vic=0.35 (a row missed or a run failed)"; } \
	  | tee doc/results/op.txt

# wake after a 10 ms power-down
wake-long: netlists
	@mkdir -p doc/results
	{ echo "# written by make wake-long"; \
	  for corner in tt slow_cold slow_hot fast_hot; do \
	    $(SIM) wake --corner $$corner --at toff=0.01 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; \
	  done; } | tee doc/results/wake_long.txt

# follow at an input common mode away from vcm; the result is recorded even when a run fails
follow-cm: netlists
	@mkdir -p doc/results
	{ echo "# written by make follow-cm"; \
	  for corner in tt slow_cold slow_hot fast_hot; do \
	    $(SIM) follow --corner $$corner --at vic=0.36,0.44 2>&1 || echo "signoff sim ended non-zero at $$corner (a row missed or a run failed)"; \
	  done; } | tee doc/results/follow_cm.txt

clean:
	rm -rf build
