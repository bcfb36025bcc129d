SHELL := /bin/bash
PYTHON ?= python3
N ?= 16
CORNERS ?= tt ss ff
DRAWN_VCO := $(CURDIR)/build/extracted/ladclk_vco.spice
export PYTHONPATH := $(CURDIR)/python

.PHONY: deps lock loop-corners loop-tolerance test check layout extract layout-png cp crossings vco-step vco-band vco-ratio tune trim noise logic flow datasheet drift-ramp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

deps: build/deps.stamp

# whole transistor loop from the 2.5 ns phase step on the extracted VCO, with its plot at N = 16.
# A corner's result in build/wholeloop is reused by loop-corners and loop-tolerance until it is removed.
# A run reports its progress every 0.1 us simulated (on stderr, in build/wholeloop/RUN.err for the
# corner targets), and LOOP_MINUTES bounds each run's wall time.
LOOP_MINUTES ?= 150
WHOLE_LOOP = LADCLK_VCO=$(DRAWN_VCO) timeout $(LOOP_MINUTES)m $(PYTHON) -m ladclk.wholeloop
lock: deps layout extract
	@case "$(N)" in 12|13|14|15|16|17|18) ;; *) echo "make lock: N must be 12 to 18, not '$(N)'" >&2; exit 2 ;; esac
	@mkdir -p build/wholeloop
	$(WHOLE_LOOP) --corner tt --ndiv $(N) --folder build/wholeloop/tt_n$(N) \
	  --plot $(if $(filter 16,$(N)),$(CURDIR)/doc/lock_tt.png,$(CURDIR)/build/lock_tt_n$(N).png) \
	  > build/wholeloop/tt_n$(N).part
	mv build/wholeloop/tt_n$(N).part build/wholeloop/$(if $(filter 16,$(N)),tt,tt_n$(N)).txt
	@cat build/wholeloop/$(if $(filter 16,$(N)),tt,tt_n$(N)).txt

build/wholeloop/%.txt: | deps extract
	@mkdir -p build/wholeloop
	$(WHOLE_LOOP) --corner $(firstword $(subst _, ,$*)) $(if $(findstring _reltol,$*),--reltol $(lastword $(subst _reltol, ,$*))) \
	  --folder build/wholeloop/$* > build/wholeloop/$*.part 2> build/wholeloop/$*.err
	mv build/wholeloop/$*.part $@

# the whole transistor loop at tt, ss and ff side by side
loop-corners: deps layout extract
	$(MAKE) -j3 $(patsubst %,build/wholeloop/%.txt,$(CORNERS))
	@paste $(patsubst %,build/wholeloop/%.txt,$(CORNERS)) | column -t

# the whole transistor loop at tt at reltol 1e-3 and 1e-4, which must agree
loop-tolerance: deps layout extract
	$(MAKE) -j2 build/wholeloop/tt.txt build/wholeloop/tt_reltol1e-4.txt
	$(PYTHON) -m ladclk.wholeloop --agree build/wholeloop/tt.txt build/wholeloop/tt_reltol1e-4.txt

test: deps
	$(PYTHON) -m pytest -q

# tests, the VCO's layout, the whole sign-off of both configurations, then what is still open
check: test layout
	@mkdir -p build
	@failed=0; \
	for config in ladclk_vco ladclk; do \
	  signoff run signoff/$$config.toml 2>&1 | tee build/signoff_$$config.log; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 build/signoff_$$config.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || failed=1 ;; \
	    *) echo "make check: $$config: $$verdict" >&2; failed=1 ;; esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$failed

# the VCO's layout, and its extraction for runs by hand (signoff extracts its own in every run)
layout: deps
	$(PYTHON) layout/ladclk_vco.py build/layout/ladclk_vco.gds

extract: layout
	signoff extract signoff/ladclk_vco.toml ladclk_vco

layout-png: layout
	$(PYTHON) layout/plot_vco.py build/layout/ladclk_vco.gds doc/layout_vco.png

# pump and detector charge per reference cycle, and the pump current through a 5 ns pulse,
# at the lowest and highest Icp of the trim table at each corner
cp:
	@for corner in $(CORNERS); do \
	  range=$$($(PYTHON) -m ladclk.pump range $$corner) || exit 1; \
	  for icp in $$range; do \
	    echo "== $$corner, Icp $$icp uA"; \
	    bench/run.sh bench/ladclk_cp_charge.sp $$corner icp=$$icp || exit 1; \
	    bench/run.sh bench/ladclk_cp_pulse.sp $$corner icp=$$icp || exit 1; \
	    $(PYTHON) -m ladclk.pump pulse build/bench/ladclk_cp_pulse/$$corner/icp_$$icp/pulse.txt || exit 1; \
	  done; \
	done

# each block's shortest bench at ss_cold, ff_hot, ss_rlow and ff_rhigh, three runs at a time, into
# doc/crossings.md, which is written before the target fails on a run that missed or failed
crossings: deps layout extract
	rm -rf build/crossings
	$(PYTHON) -m ladclk.crossings --jobs 3 --folder build/crossings --doc doc/crossings.md

# ring frequency 20 ns after a 50 mV step of VCTRL at each corner
vco-step:
	@for corner in $(CORNERS); do echo "== $$corner"; bench/run.sh bench/ladclk_vco_step.sp $$corner || exit 1; done

# a band change from code 4 to 6 with VCTRL parked, against a copy held at code 6
vco-band:
	@for corner in $(CORNERS); do echo "== $$corner"; bench/run.sh bench/ladclk_vco_band.sp $$corner || exit 1; done

# extracted ring against the schematic at codes 0, 4 and 7 over the tuning window
vco-ratio: extract
	@for corner in $(CORNERS); do for view in schematic extracted; do \
	  echo "== $$corner $$view"; bench/run.sh bench/ladclk_vco_tune.sp $$corner view=$$view || exit 1; done; done

# tuning curves of the eight bands
tune: deps extract
	LADCLK_VCO=$(DRAWN_VCO) $(PYTHON) -m ladclk.tuning --corner tt --plot doc/tuning_tt.png

# pump trim table and CALFAIL bounds from the block fits at tt, ss and ff, three processes side by side
# (rtl/ladclk_trim.svh, python/ladclk/trim_table.py, the CALFAIL parameters of rtl/ladclk_ctrl.sv)
trim: deps extract
	LADCLK_VCO=$(DRAWN_VCO) $(PYTHON) -m ladclk.trim

# phase noise by source at tt
noise: deps extract
	LADCLK_VCO=$(DRAWN_VCO) $(PYTHON) -m ladclk.noise --corner tt --plot doc/noise_tt.png

# behavioural loop locked at -40 C at N = 16, with the ring's fitted curves ramped to their 125 C fit
# and back, at DRIFT_CORNER's process and supply. The result replaces its corner's section of doc/crossings.md.
DRIFT_CORNER ?= tt
drift-ramp: deps extract
	LADCLK_VCO=$(DRAWN_VCO) $(PYTHON) -m ladclk.drift --corner $(DRIFT_CORNER) --record doc/crossings.md

# closed-loop logic bench and reset test
logic: deps
	$(PYTHON) -m ladclk.logic

# ladclk_ctrl through the stock OpenROAD flow, routed and timed at the slow and fast corners
flow:
	$(PYTHON) flow/ladclk_flow.py

# the datasheet's rows from the last sign-off run of both configurations, RUN naming it (RUN_VCO
# names the VCO configuration's run where that differs)
RUN_VCO ?= $(RUN)
datasheet:
	@[ -n "$(RUN)" ] || { echo "make datasheet: name the run, for example RUN='CI run of commit abc1234'" >&2; exit 2; }
	@for sheet in doc/datasheet.md README.md; do \
	  $(PYTHON) -m ladclk.datasheet --run "$(RUN)" --run "$(RUN_VCO)" --datasheet $$sheet \
	    --config signoff/ladclk.toml --config signoff/ladclk_vco.toml \
	    signoff/ladclk.limits.toml=build/signoff/ladclk/spec/values.csv \
	    signoff/ladclk_vco.limits.toml=build/signoff/ladclk_vco/spec/values.csv || exit 1; \
	done
