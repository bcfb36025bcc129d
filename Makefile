SHELL := /bin/bash
PYTHON ?= python3
N ?= 16
CORNERS ?= tt ss ff
export PYTHONPATH := $(CURDIR)/python

.PHONY: deps lock test check cp vco-step tune trim noise logic

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

deps: build/deps.stamp

# typical-corner transistor lock
lock: deps
	@case "$(N)" in 12|13|14|15|16|17|18) ;; *) echo "make lock: N must be 12 to 18, not '$(N)'" >&2; exit 2 ;; esac
	@mkdir -p build
	LADCLK_N=$(N) LADCLK_PLOT=$(if $(filter 16,$(N)),$(CURDIR)/doc/lock_tt.png,$(CURDIR)/build/lock_tt_n$(N).png) \
	  signoff sim signoff/ladclk.toml loop --corner tt | tee build/lock.log; true
	@grep -q "^row lock_typical, met" build/lock.log || { echo "make lock: lock_typical is not met" >&2; exit 1; }

test: deps
	$(PYTHON) -m pytest -q

# tests, the whole sign-off, then what is still open
check: test
	@mkdir -p build
	signoff run signoff/ladclk.toml 2>&1 | tee build/signoff.log; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 build/signoff.log); \
	  echo; echo "signoff/pending:"; cat signoff/pending; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "make check: $$verdict" >&2; exit 1 ;; esac

# pump and detector charge per reference cycle at each corner
cp:
	@for corner in $(CORNERS); do echo "== $$corner"; bench/run.sh bench/ladclk_cp_charge.sp $$corner || exit 1; done

# ring frequency 20 ns after a 50 mV step of VCTRL at each corner
vco-step:
	@for corner in $(CORNERS); do echo "== $$corner"; bench/run.sh bench/ladclk_vco_step.sp $$corner || exit 1; done

# tuning curves of the eight bands
tune: deps
	$(PYTHON) -m ladclk.tuning --corner tt --plot doc/tuning_tt.png

# pump trim table from the block fit at tt (rtl/ladclk_trim.svh, python/ladclk/trim_table.py)
trim: deps
	$(PYTHON) -m ladclk.trim

# phase noise by source at tt
noise: deps
	$(PYTHON) -m ladclk.noise --corner tt --plot doc/noise_tt.png

# closed-loop logic bench and reset test
logic: deps
	$(PYTHON) -m ladclk.logic
