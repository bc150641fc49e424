# Jewelo: build, benches and sign-off
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
BUILD := build
COSIM := $(BUILD)/cosim/jewelo_cosim.vvp
RTL := rtl/jewelo_divider.sv rtl/jewelo_lock.sv rtl/jewelo_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORE_GDS := $(BUILD)/layout/core.gds
CORE_CELLS := cells/core.sp cells/input_stage.sp cells/sources.sp cells/cal_switches.sp cells/cal_cap.sp

export TMPDIR := /tmp

.PHONY: all cosim layout layout-figure typ cal startup-late model standin-check worst-die mismatch sweep logic-bench reset-test flow datasheet-figures \
	test logic-test signoff pending ci clean

all: cosim

cosim: $(COSIM)

$(COSIM): benches/cosim/jewelo_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s jewelo_cosim -o $@ $^

# drawn core: DRC, LVS, extraction and its own row
layout: $(CORE_GDS)
	$(SIGNOFF) run signoff/core.toml

$(CORE_GDS): layout/draw_core.py layout/drawing.py $(CORE_CELLS)
	$(PYTHON_EXE) layout/draw_core.py

layout-figure: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot_core.py

# whole potentiostat at typical, +5 nA
typ: $(COSIM) $(CORE_GDS)
	$(SIGNOFF) sim signoff/jewelo.toml loop --corner typ --at iload=5n --samples 0 --out $(BUILD)/typ \
	  | tee $(BUILD)/typ.log
	@grep -o -E '(we_re_mv|re_start_mv|re_end_mv|p_count|n_count|err_pct)=[^,]*' $(BUILD)/typ.log

# reset release, calibration on cal_cap to its end and lock on the cell
cal: $(COSIM) $(CORE_GDS)
	$(SIGNOFF) sim benches/recorded.toml calibration --corner typ --out $(BUILD)/cal | tee $(BUILD)/cal.log
	@grep -o -E '(lock_cycles|p0|n0|kf)=[^,]*' $(BUILD)/cal.log

# recorded run: reset released before a 5 ms VDDA ramp at the slow corner
startup-late: $(COSIM) $(CORE_GDS)
	$(SIGNOFF) sim signoff/jewelo.toml startup --corner slow --at t_ramp=5m --at t_release=170.3137u \
	  --at tstop=18m --out $(BUILD)/startup-late | tee $(BUILD)/startup-late.log

# loop model: its own tests
model:
	$(PYTHON) -m pytest -q tests/model

# the slow stand-in beside what the slow transistor loop runs reached, gating nothing;
# STANDIN_RUN is a signoff run's spec folder, STANDIN_PARAMS may name other slow parameters
STANDIN_RUN ?= $(BUILD)/signoff/jewelo/spec
standin-check:
	$(PYTHON) model/standin_check.py $(STANDIN_RUN) $(if $(STANDIN_PARAMS),--params $(STANDIN_PARAMS))

# the loop at typical and +10 nA on the die whose pull-up lies furthest from nominal, gating nothing
worst-die: $(COSIM)
	$(PYTHON) benches/worst_die.py --out $(BUILD)/worst_die

# the loop at typical over the eight mismatch samples at each load, gating nothing;
# signoff exits 1 when a run stops, and the table counts those runs
MISMATCH_LOADS ?= -5n,0,5n,10n
MISMATCH_OUT ?= $(BUILD)/mismatch
MISMATCH_JOBS ?= 4
mismatch: $(COSIM) $(CORE_GDS)
	@mkdir -p $(dir $(MISMATCH_OUT))
	$(SIGNOFF) sim benches/recorded.toml loop_mismatch --corner typ --at iload=$(MISMATCH_LOADS) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT) > $(MISMATCH_OUT).log 2>&1; \
	  status=$$?; cat $(MISMATCH_OUT).log; test $$status -le 1
	$(PYTHON) benches/mismatch_table.py $(MISMATCH_OUT)/spec/loop_mismatch --loads=$(MISMATCH_LOADS) --samples 8

# recorded curves of the model, gating nothing: block runs at three supplies, then the model
sweep: $(CORE_GDS)
	$(PYTHON) model/sweep.py --out doc/plots

# datasheet plots from the last `make signoff` and `make cal`
datasheet-figures:
	$(PYTHON) doc/figures.py

logic-bench:
	bash tests/cocotb/run.sh

reset-test:
	bash tests/reset/run.sh

flow:
	bash flow/run.sh

test: logic-test
	$(PYTHON) -m pytest -q tests

logic-test:
	bash tests/logic/run.sh

signoff: $(COSIM) $(CORE_GDS)
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

ci: test signoff pending

clean:
	rm -rf $(BUILD)
