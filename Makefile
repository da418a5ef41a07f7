# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off dubramp
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
# CPU minutes of the loop run at tt, measured alone with signoff sim (17.4)
SIM_MINUTES ?= 20
# One run a core. The locked rows now start the long transient runs (wake,
# loop, model, sleep) first, so they no longer wait behind the short ones,
# and a run that shares no core keeps its CPU time to what it simulates.
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout sim check test lock clean fidelity fidelity-loop fidelity-wake en-phase crossed slow-ramp model-records jitter

all: build

# ------------------------------------------------------------------ logic

build: build/rtl/dubramp_lockdet.vvp

build/rtl/dubramp_lockdet.vvp: rtl/dubramp_lockdet.sv benches/lockdet_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------ layout

# Drawn sawtooth core, GDS and .mag with the generator cells
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dubramp_saw.gds

build/layout/dubramp_saw.gds: layout/saw.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/saw.tcl

# The committed picture of the layout, redrawn by hand after a layout change
doc/layout_saw.png: build/layout/dubramp_saw.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# ------------------------------------------------------------------ simulation

# Whole loop at the typical corner, cold start, then the reference
# disturbances. The vdd setting keeps the 1.4 V point of the low-supply row
# out, so one run is made.
sim: build layout
	@echo "make sim: the whole loop at tt, 1.8 V, 27 C, from a discharged filter to lock, then REF lost for 2 us and one extra REF pulse; one ngspice run, about $(SIM_MINUTES) minutes of one core, which prints nothing until it ends"
	$(SIGNOFF) sim signoff/dubramp.toml loop --corner tt --at vdd=1.8

# ------------------------------------------------------------------ design runs
# Outside CI. Their results are recorded in doc/ by hand, failures too.

# The long benches again with chgtol a decade below the sign-off setting, and
# the flop outputs written out and searched for edges that no input explains
EDGES ?= ../shared/tools/edges_without_cause.py
FIDELITY = build/fidelity
FLOP_CAUSES = 'v(xdut.up):v(xdut.refi),v(xdut.xpfd.resetn)' \
              'v(xdut.dn):v(xdut.fb),v(xdut.xpfd.resetn)' \
              'v(xdut.fb):v(xdut.xdiv.clock),v(xdut.run)' \
              'v(xdut.xdiv.q1):v(xdut.xdiv.clock),v(xdut.run)' \
              'v(xdut.slip):v(xdut.xpfd.refsample),v(xdut.xpfd.fbsample),v(xdut.run)' \
              'v(xdut.xctrl.faultq):v(xdut.xctrl.faultset),v(xdut.xctrl.faultclr)' \
              'v(xdut.xctrl.ackq):v(xdut.refi),v(xdut.xctrl.faultq)' \
              'v(xdut.xout.gate):v(xdut.xout.keep),v(xdut.xout.open),v(xdut.off)'

fidelity: fidelity-loop fidelity-wake
	status=0; for raw in $(FIDELITY)/*/spec/*/*/fidelity.raw; do \
	  echo "== $$raw"; vdd=$$(sed -n 's/^.param vdd=//p' $$(dirname $$raw)/run.sp | head -n 1); \
	  python3 $(EDGES) $$raw $$vdd $(FLOP_CAUSES) || status=1; \
	done; exit $$status

# The loop and wake runs start at once under make -j 2. At chgtol=1e-16
# they outrun the configuration's 150 minutes when they share the machine.
fidelity-loop fidelity-wake: $(FIDELITY)/dubramp.toml

$(FIDELITY)/dubramp.toml: signoff/dubramp.toml build layout
	mkdir -p $(FIDELITY)
	sed -e 's/chgtol=1e-15/chgtol=1e-16/' \
	    -e 's/^options = .*/&\ninit    = ["set fidelity_raw"]/' \
	    -e 's/^minutes = 150$$/minutes = 300/' \
	    signoff/dubramp.toml > $@
	grep -q 'chgtol=1e-16' $@
	[ $$(grep -c 'minutes = 300' $@) -eq 3 ]

fidelity-loop:
	$(SIGNOFF) sim -j 4 --samples 0 --out $(FIDELITY)/loop $(FIDELITY)/dubramp.toml loop > $(FIDELITY)/loop.log 2>&1; \
	  status=$$?; cat $(FIDELITY)/loop.log; exit $$status

fidelity-wake:
	$(SIGNOFF) sim --samples 0 --out $(FIDELITY)/wake $(FIDELITY)/dubramp.toml wake --corner fast > $(FIDELITY)/wake.log 2>&1; \
	  status=$$?; cat $(FIDELITY)/wake.log; exit $$status

# Enable from sleep at slow and 85 C with EN rising at ten phases of the
# reference period, two of them within 0.5 ns of each reference edge (EN
# crosses half the supply 0.5 ns after en_phase, and REF falls 125 ns after
# it rises)
EN_PHASES = -0.8e-9,-0.1e-9,30e-9,62e-9,94e-9,124.2e-9,124.9e-9,156e-9,187e-9,219e-9
en-phase: build layout
	mkdir -p build
	$(SIGNOFF) sim -j 5 --out build/en_phase signoff/dubramp.toml wake_phase --corner slow \
	  --at temp=85 --at en_phase=$(EN_PHASES) > build/en_phase.log 2>&1; \
	  status=$$?; cat build/en_phase.log; exit $$status

# Power-up on slow supply ramps with EN high, from both states of the release
# flops, 20 us and 100 us at every corner. The whole loop runs from RUN to the
# end of the ramp, 7 to 31 us on the 100 us ramp, which makes it too long
# for CI.
SLOW_RAMP_CORNERS ?= tt slow fast
slow-ramp: build layout
	mkdir -p build/slow_ramp
	sed -e 's|^deck = "benches/bias.sp"|&\nminutes = 240|' signoff/dubramp.toml > build/slow_ramp/dubramp.toml
	grep -q 'minutes = 240' build/slow_ramp/dubramp.toml
	$(SIGNOFF) sim -j 3 --samples 0 --out build/slow_ramp/20u build/slow_ramp/dubramp.toml bias \
	  --at ramp=2e-5 --at state=0,1 > build/slow_ramp/20u.log 2>&1; \
	  status=$$?; cat build/slow_ramp/20u.log; \
	pids=; for corner in $(SLOW_RAMP_CORNERS); do \
	  $(SIGNOFF) sim -j 2 --samples 0 --out build/slow_ramp/100u_$$corner build/slow_ramp/dubramp.toml \
	    bias --corner $$corner --at ramp=1e-4 --at state=0,1 > build/slow_ramp/100u_$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/slow_ramp/100u_*.log; exit $$status

# Each block's shortest bench at the crossings of the ranges in sweeps/
CROSSED_CORNERS = ff_hot_low ss_rc_low ff_rc_high sf_cold_low fs_cold_low sf_hot_high fs_hot_high
CROSSED_BENCHES = tune pm gate bias match
# Every corner runs even when an earlier one misses a row; the target fails
# at the end if any corner did.
CROSSED_JOBS ?= 5
crossed: build layout
	mkdir -p build/crossed
	failed=; for corner in $(CROSSED_CORNERS); do \
	  $(SIGNOFF) sim -j $(CROSSED_JOBS) --samples 0 --out build/crossed/$$corner sweeps/crossed.toml \
	    $(CROSSED_BENCHES) --corner $$corner > build/crossed/$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  cat build/crossed/$$corner.log; \
	done; [ -z "$$failed" ] || { echo "crossed: missed at$$failed"; exit 1; }

# The .noise estimate of cycle-to-cycle jitter at every corner, for the
# stretch row noise_jitter, which CI also runs
jitter: build layout
	mkdir -p build/jitter
	$(SIGNOFF) sim -j 3 --out build/jitter/run signoff/dubramp.toml jitter > build/jitter/jitter.log 2>&1; \
	  status=$$?; cat build/jitter/jitter.log; exit $$status

# Long records of the real-number model at every corner: wake after 1 ms
# asleep, and lock from each end of the lock-voltage window. The parameters
# are those that the model bench of the last sign-off run wrote. Every case
# runs, and the target fails at the end if any did.
MODEL_SPEC    ?= build/signoff/dubramp/spec/model
MODEL_RECORDS  = build/model_records
MODEL_CASES    = sleep low high
model-records:
	mkdir -p $(MODEL_RECORDS)
	iverilog -g2012 -o $(MODEL_RECORDS)/dubramp_tb.vvp rtl/dubramp_lockdet.sv model/dubramp.sv model/dubramp_tb.sv
	failed=; for corner in tt slow fast; do \
	  params=$(MODEL_SPEC)/$$corner/model_params.txt; \
	  if [ ! -f $$params ]; then echo "model-records: no $$params"; failed="$$failed $$corner"; continue; fi; \
	  mkdir -p $(MODEL_RECORDS)/$$corner; \
	  for case in $(MODEL_CASES); do \
	    echo "== $$corner $$case"; \
	    vvp -n $(MODEL_RECORDS)/dubramp_tb.vvp $$(cat $$params) +case=$$case \
	      +vctrl_file=$(MODEL_RECORDS)/$$corner/$$case.data > $(MODEL_RECORDS)/$$corner/$$case.log 2>&1 \
	      || failed="$$failed $$corner/$$case"; \
	    cat $(MODEL_RECORDS)/$$corner/$$case.log; \
	  done; \
	done; [ -z "$$failed" ] || { echo "model-records: failed at$$failed"; exit 1; }

# The datasheet's plots, from the last sign-off run and model-records
doc/tuning.png doc/cold_lock.png doc/loop_gain.png doc/wake.png &: doc/plots.py
	python3 doc/plots.py build/signoff/dubramp/spec $(MODEL_RECORDS) doc

# ------------------------------------------------------------------ own tests

# The benches' measurements against signals with known answers
check:
	tclsh tests/run.tcl
	tclsh tests/pm_test.tcl
	tclsh tests/model_test.tcl

# ------------------------------------------------------------------ sign-off

# Every configuration, whole and side by side, each in its own folder of
# build/signoff; open rows are printed from signoff/pending
test: build layout check
	@mkdir -p build; status=0; pids=; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; rm -f $$log.code; \
	  ( $(SIGNOFF) run -j $(JOBS) $$config > $$log 2>&1; echo $$? > $$log.code ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; cat $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$(cat $$log.code 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
