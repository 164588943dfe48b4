PYTHON ?= python3

# the mismatch row's sessions run on two cores beside the other configurations, whose long runs leave cores idle
MISMATCH_CONFIG := signoff/sorrel_mismatch.toml
CONFIGS := $(filter-out %.limits.toml $(MISMATCH_CONFIG),$(wildcard signoff/*.toml))

.PHONY: all deps main model layout extracted sizing rtl probes lock-edges trim-sweep logic-bench reset-test test signoff check clean

all: deps rtl layout extracted model

# pinned python packages, installed once per requirements change
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# the whole circuit calibrating itself at the typical corner
main: all
	signoff sim signoff/sorrel_quad.toml cal --corner tt

# the phase model for ngspice, built for any x86-64 host
model: build/model/sorrel_phase.osdi

build/model/sorrel_phase.osdi: model/sorrel_phase.va
	mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

sizing:
	$(PYTHON) -m sorrel.sizing --out build/sizing --plots doc/img

rtl: build/rtl/sorrel_cal_cosim.vvp

build/rtl/sorrel_cal_cosim.vvp: rtl/sorrel_cal.sv benches/sorrel_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sorrel_cal_cosim -o $@ benches/sorrel_cal_cosim.sv rtl/sorrel_cal.sv

layout: deps
	$(PYTHON) layout/core.py --out build/layout

# signoff's extraction of the drawn core, with parallel units merged for the benches
extracted: layout
	signoff extract signoff/sorrel_core.toml -D merged= divider trim_dac
	$(PYTHON) layout/reduce.py build/extracted build/reduced divider trim_dac

# lock edges of the LO path's block testbench with the drawn divider and trim DAC, at typical and at the two
# crossings that bound the band: the slow models hot, where the ring runs slowest (upper edge), and the fast
# models cold, where it runs fastest (lower edge); the lock rows hold the band edges at the locked corners
LOCK_EDGES = tt::both slow:temp=85:high fast:temp=-40:low

lock-edges: extracted
	mkdir -p build/lock_edges
	pids=""; for entry in $(LOCK_EDGES); do \
	  corner=$${entry%%:*}; rest=$${entry#*:}; change=$${rest%%:*}; side=$${rest#*:}; \
	  name=$$corner$${change:+_$$change}; for code in 0 63; do \
	  $(PYTHON) -m sorrel.lock_sweep benches/blocks/divider_lock.sp --freerun benches/blocks/divider_freerun.sp \
	    --extracted --corner $$corner $${change:+--set $$change} --side $$side --param code=$$code \
	    --out build/lock_edges/$${name}_$$code > build/lock_edges/$${name}_$$code.txt & pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -H "=" build/lock_edges/*.txt; exit $$status

.PHONY: crossed-corners
crossed-corners:
	$(PYTHON) -m sorrel.run --crossed --jobs 2 --out build/crossed \
	  --table doc/records/crossed_corners.csv --summary doc/records/crossed_corners.md

.PHONY: mismatch-record
mismatch-record: rtl extracted
	$(PYTHON) records/mismatch.py --jobs 3 --out build/mismatch \
	  --table doc/records/mismatch.csv --summary doc/records/mismatch.md

# the row mismatch_irr as a record: 10 samples a corner of the mismatch bench, about 110 CPU-minutes
.PHONY: mismatch-irr-record
mismatch-irr-record: all
	signoff sim records/mismatch_irr.toml mismatch --corner tt,slow,fast --samples 10 --out build/mismatch_irr \
	  > build/mismatch_irr.log; \
	$(PYTHON) records/mismatch_irr.py build/mismatch_irr --samples 10 \
	  --command "signoff sim records/mismatch_irr.toml mismatch --corner tt,slow,fast --samples 10" \
	  --source "commit $$(git rev-parse --short HEAD)" \
	  --table doc/records/mismatch_irr.csv --summary doc/records/mismatch_irr.md

trim-sweep:
	mkdir -p doc/records
	$(PYTHON) -m sorrel.trim_sweep --corner tt --codes all --jobs 8 --out build/trim_sweep/tt --csv doc/records/trim_sweep_tt.csv
	$(PYTHON) -m sorrel.trim_sweep --corner fast --codes all --jobs 8 --out build/trim_sweep/fast --csv doc/records/trim_sweep_fast.csv

logic-bench: rtl/sorrel_cal.sv benches/logic/sorrel_cal_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -s sorrel_cal_tb -o build/logic/sorrel_cal_tb.vvp benches/logic/sorrel_cal_tb.sv rtl/sorrel_cal.sv
	vvp -n build/logic/sorrel_cal_tb.vvp

reset-test: rtl/sorrel_cal.sv benches/logic/reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -s reset_tb -o build/logic/reset_tb.vvp benches/logic/reset_tb.sv rtl/sorrel_cal.sv
	vvp -n build/logic/reset_tb.vvp

test: deps
	$(PYTHON) -m pytest -q tests

probes:
	$(PYTHON) -m sorrel.netlist benches/lock.sp > benches/vce_probes.inc

signoff: all
	@signoff run -j 2 $(MISMATCH_CONFIG) > build/sorrel_mismatch.log 2>&1 & mismatch=$$!; \
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	wait $$mismatch || status=1; cat build/sorrel_mismatch.log; exit $$status

check: all test signoff

clean:
	rm -rf build
