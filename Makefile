# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off dubramp
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
# Twice the cores, so that the long loop and wake runs all start at once
JOBS    ?= $(shell echo $$(( 2 * $$(nproc) )))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim check test lock clean

all: build

# ------------------------------------------------------------------ logic

build: build/rtl/dubramp_lockdet.vvp

build/rtl/dubramp_lockdet.vvp: rtl/dubramp_lockdet.sv benches/lockdet_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------ simulation

# Whole loop at the typical corner, cold start
sim: build
	$(SIGNOFF) sim signoff/dubramp.toml loop --corner tt

# ------------------------------------------------------------------ own tests

# The benches' measurements against signals with known answers
check:
	tclsh tests/run.tcl
	tclsh tests/pm_test.tcl

# ------------------------------------------------------------------ sign-off

# Every configuration, whole; open rows are printed from signoff/pending
test: build check
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
