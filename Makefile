SHELL := /bin/bash
PYTHON ?= python3
N ?= 16
CORNERS ?= tt ss ff
DRAWN_VCO := $(CURDIR)/build/extracted/ladclk_vco.spice
export PYTHONPATH := $(CURDIR)/python

.PHONY: deps lock test check layout extract layout-png cp vco-step vco-band vco-ratio tune trim noise logic datasheet

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

deps: build/deps.stamp

# typical-corner transistor lock
lock: deps layout
	@case "$(N)" in 12|13|14|15|16|17|18) ;; *) echo "make lock: N must be 12 to 18, not '$(N)'" >&2; exit 2 ;; esac
	@mkdir -p build
	LADCLK_N=$(N) LADCLK_PLOT=$(if $(filter 16,$(N)),$(CURDIR)/doc/lock_tt.png,$(CURDIR)/build/lock_tt_n$(N).png) \
	  signoff sim signoff/ladclk.toml loop --corner tt | tee build/lock.log; true
	@grep -q "^row lock_typical, met" build/lock.log || \
	  if grep -q "^row lock_typical, missed" build/lock.log && grep -q "^ladclk:spec:lock_typical " signoff/pending; then \
	    echo "make lock: lock_typical is missed with a figure, and stands in signoff/pending"; \
	  else echo "make lock: lock_typical is not met" >&2; exit 1; fi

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

# pump and detector charge per reference cycle at each corner
cp:
	@for corner in $(CORNERS); do echo "== $$corner"; bench/run.sh bench/ladclk_cp_charge.sp $$corner || exit 1; done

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

# pump trim table from the block fit at tt (rtl/ladclk_trim.svh, python/ladclk/trim_table.py)
trim: deps extract
	LADCLK_VCO=$(DRAWN_VCO) $(PYTHON) -m ladclk.trim

# phase noise by source at tt
noise: deps extract
	LADCLK_VCO=$(DRAWN_VCO) $(PYTHON) -m ladclk.noise --corner tt --plot doc/noise_tt.png

# closed-loop logic bench and reset test
logic: deps
	$(PYTHON) -m ladclk.logic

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
