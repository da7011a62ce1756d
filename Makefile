# ALFIT: draw the core, run the tests and the sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout layout-png test unit signoff demo headroom plots records crossings crossing-runs model clean

all: build

build: layout

# the drawn core, from the kit's device generators; Magic's log in build/layout
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
layout: build/layout/alfit_core.gds

build/layout/alfit_core.gds: layout/alfit_core.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
	  </dev/null >$(@D)/magic.log 2>&1; test -s $@ || { tail -n 20 $(@D)/magic.log; exit 1; }
	@grep "^alfit_core:" $(@D)/magic.log

# picture of the drawn core for the docs (KLayout's Python); writes doc/layout.png
PYTHON_EXE ?= $(PYTHON)
layout-png: build/layout/alfit_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/layout.png

test: unit model signoff

unit:
	$(PYTHON) tests/run_tests.py

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

# trimmed filter at the typical corner: code, centre error and Q error
demo: build
	$(SIGNOFF) sim -j 1 --samples 0 signoff/alfit.toml trim --corner tt

# least Vds - Vdsat of every MOS device at 1.62 V, codes 0 and 31 in both modes: ss at -20 C and 27 C, ff at 85 C
# A run that printed no figure fails the target.
headroom: build
	rm -rf build/headroom
	$(SIGNOFF) sim -j 2 --out build/headroom/ss signoff/alfit.toml headroom --corner ss --at temp=-20,27
	$(SIGNOFF) sim -j 1 --out build/headroom/ff signoff/alfit.toml headroom --corner ff --at vdd=1.62
	@logs="$$(ls build/headroom/*/spec/headroom/*/run.log)"; \
	test "$$(echo $$logs | wc -w)" = 3 || { echo "headroom: expected 3 runs"; exit 1; }; \
	for log in $$logs; do \
	  echo "== $$log"; \
	  grep -h "least margin\|headroom_.*mv =" $$log || exit 1; \
	  test "$$(grep -c '^headroom_mv =' $$log)" = 2 || { echo "headroom not measured"; exit 1; }; \
	  test "$$(grep -c '^lowpass_headroom_mv =' $$log)" = 2 || { echo "lowpass headroom not measured"; exit 1; }; \
	done

# the datasheet's plots (needs matplotlib): the response at codes 0, 14 and 31 in both modes, the centre against the code at
# tt, ss and ff with the model's, and distortion against amplitude from make records
PLOT_CORNERS := tt ss ff
plots: build build/model/verilator/alfit_tb
	test -s build/records/model_distortion.log -a -s build/records/distortion.log || { echo "plots: run make records first"; exit 1; }
	rm -rf build/plots
	$(SIGNOFF) sim -j 1 --out build/plots/response signoff/alfit.toml response --corner tt
	$(PYTHON) scripts/plot_response.py build/plots/response/spec/response/tt doc/response.png
	@echo "signoff sim exits 1 where a row's limit is missed at 27 C (code 0 at ss), so the sweeps are judged by their logs"
	for corner in $(PLOT_CORNERS); do \
	  $(SIGNOFF) sim -j 1 --out build/plots/sweep_$$corner signoff/alfit.toml trim_sweep --corner $$corner --at temp=27; \
	  test -s build/plots/sweep_$$corner/spec/trim_sweep/$${corner}_temp_27.0/run.log || exit 1; \
	  $(SIGNOFF) sim -j 1 --out build/plots/model_$$corner signoff/alfit.toml model --corner $$corner || exit 1; \
	  build/model/verilator/alfit_tb +mode=sweep \
	    +alfit_params=build/plots/model_$$corner/spec/model/$${corner}_temp_27/alfit.params > build/plots/model_$$corner.log || exit 1; \
	done
	$(PYTHON) scripts/plot_centre.py doc/centre.png \
	  $(foreach corner,$(PLOT_CORNERS),$(corner):build/plots/sweep_$(corner)/spec/trim_sweep/$(corner)_temp_27.0/run.log:build/plots/model_$(corner).log)
	$(PYTHON) scripts/plot_distortion.py doc/distortion.png build/records/model_distortion.log build/records/distortion.log

# long records on the model at tt (Verilator), with the transistor points they are checked against; writes doc/records.md
# The mismatch sigma of each mode is the population sigma of the untrimmed spread of the 40 samples at ss on the
# extracted core (trim and lowpass_trim), and the RC spread is the kit's sheet resistance and MIM density sigma.
RECORD_DIES ?= 10000
RECORD_YIELD := +dies=$(RECORD_DIES) +seed=1 +sigma_mismatch_pct=2.18 +sigma_res_pct=3.5 +sigma_cap_pct=2.7
RECORD_LOWPASS_YIELD := +dies=$(RECORD_DIES) +seed=1 +sigma_mismatch_pct=2.09 +sigma_res_pct=3.5 +sigma_cap_pct=2.7
REFERENCE_DEG = $(shell cd scripts && $(PYTHON) -c 'import model_bench; print(model_bench.tester_constants()["bandpass"][1])')
LOWPASS_REFERENCE_DEG = $(shell cd scripts && $(PYTHON) -c 'import model_bench; print(model_bench.tester_constants()["lowpass"][1])')
records: build build/model/verilator/alfit_tb
	rm -rf build/records
	$(SIGNOFF) sim -j 1 --out build/records/model signoff/alfit.toml model --corner tt
	$(SIGNOFF) sim -j 1 --out build/records/transistors benches/records.toml distortion --corner tt
	cp build/records/transistors/spec/distortion/tt/run.log build/records/distortion.log
	build/model/verilator/alfit_tb +mode=yield $(RECORD_YIELD) +reference_deg=$(REFERENCE_DEG) \
	  +alfit_params=build/records/model/spec/model/tt_temp_27/alfit.params > build/records/yield.log
	build/model/verilator/alfit_tb +mode=yield +lowpass $(RECORD_LOWPASS_YIELD) +reference_deg=$(LOWPASS_REFERENCE_DEG) \
	  +alfit_params=build/records/model/spec/model/tt_temp_27/alfit.params > build/records/lowpass_yield.log
	build/model/verilator/alfit_tb +mode=distortion \
	  +alfit_params=build/records/model/spec/model/tt_temp_27/alfit.params > build/records/model_distortion.log
	$(PYTHON) scripts/record_table.py build/records doc/records.md --command "make records" \
	  --yield-args "$(RECORD_YIELD) +reference_deg=$(REFERENCE_DEG)" \
	  --lowpass-yield-args "+lowpass $(RECORD_LOWPASS_YIELD) +reference_deg=$(LOWPASS_REFERENCE_DEG)"

# every block's shortest bench at the crossings of supply, temperature and passives; writes doc/crossings.md
# Outside CI. A run that printed no figure is kept in the table as failed to run, and fails the target.
CROSSING_JOBS ?= 2
CROSSING_CONFIG := benches/crossings.toml
CROSSING_LIMITS := signoff/alfit.limits.toml signoff/alfit_core.limits.toml signoff/alfit.toml
CROSSINGS := $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSING_CONFIG)", "rb"))["corner"]))')
CROSSING_BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("$(CROSSING_CONFIG)", "rb"))["bench"]))')
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).done))

crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	date +%s > build/crossings/started
	-$(MAKE) --no-print-directory -j $(CROSSING_JOBS) crossing-runs
	$(PYTHON) scripts/crossing_table.py $(CROSSING_CONFIG) build/crossings doc/crossings.md \
	  --limits $(CROSSING_LIMITS) --command "make crossings CROSSING_JOBS=$(CROSSING_JOBS)" \
	  --seconds $$(( $$(date +%s) - $$(cat build/crossings/started) ))

crossing-runs: $(CROSSING_RUNS)

# signoff sim exits 1 on a missed row as well as on a crash, so its status is only printed here.
build/crossings/%.done:
	@mkdir -p $(@D)
	@$(SIGNOFF) sim -j 1 --out build/crossings/$* $(CROSSING_CONFIG) $(*F) --corner $(*D) \
	  > build/crossings/$*.log 2>&1; \
	  echo "== $(*D) $(*F): signoff sim exited with $$?"
	@touch $@

# the real-number model in Icarus and Verilator: the known answer in each, and their centres at codes 0, 14 and 31
IVERILOG ?= iverilog
VERILATOR ?= verilator
MODEL_SOURCES := model/alfit.sv model/alfit_tb.sv
MODEL_CASES := tests/cases/model

model: build/model/alfit_tb.vvp build/model/verilator/alfit_tb
	$(PYTHON) scripts/model_compare.py --icarus build/model/alfit_tb.vvp --verilator build/model/verilator/alfit_tb \
	  --known $(MODEL_CASES)/ideal.params --realistic $(MODEL_CASES)/realistic.params --codes 0 14 31

build/model/alfit_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	@start=$$(date +%s%N); \
	  $(IVERILOG) -g2012 -o $@ $(MODEL_SOURCES) || exit 1; \
	  ms=$$(( ($$(date +%s%N) - start)/1000000 )); echo "icarus build: $$((ms/1000)).$$((ms%1000/100)) s"

# one build job, and -O2 over Verilator's default -Os, which runs the yield about 1.6 times faster
build/model/verilator/alfit_tb: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	@start=$$(date +%s%N); \
	  $(VERILATOR) --binary --timing -j 1 -CFLAGS -O2 --top-module alfit_tb -Mdir $(@D) -o alfit_tb $(MODEL_SOURCES) \
	    > build/model/verilator.log 2>&1 || { tail -n 30 build/model/verilator.log; exit 1; }; \
	  ms=$$(( ($$(date +%s%N) - start)/1000000 )); echo "verilator build: $$((ms/1000)).$$((ms%1000/100)) s"

clean:
	rm -rf build
