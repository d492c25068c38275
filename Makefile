PYTHON_ENV := .venv
PY := $(PYTHON_ENV)/bin/python3
RUN := PATH=$(CURDIR)/$(PYTHON_ENV)/bin:$$PATH
CORNER ?= tt
export PDK := ihp-sg13g2

.PHONY: setup loop settle loop-full test pytest signoff vco vco-settled model quad pfdcp pfd mmd dtc pump rtl plots phase-noise clean

setup: $(PYTHON_ENV)/.done

$(PYTHON_ENV)/.done: requirements.txt
	python3 -m venv $(PYTHON_ENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# locked loop at one corner, with the lock-transient plot
loop: setup
	$(RUN) SUISEN_CORNER=$(CORNER) SUISEN_DIR=build/loop/$(CORNER) python3 -m suisen.loop loop --plot doc/lock_transient.png

# the settling run alone, with its preset
settle: setup
	$(RUN) SUISEN_CORNER=$(CORNER) SUISEN_DIR=build/settle/$(CORNER) python3 -m suisen.loop settle

# the whole transistor loop for 0.8 us, for its CPU time
loop-full: setup
	$(RUN) SUISEN_CORNER=$(CORNER) SUISEN_DIR=build/loop_full/$(CORNER) python3 -m suisen.loop full

test: setup rtl pytest signoff

pytest: setup
	$(RUN) python3 -m pytest -q tests

signoff: setup
	$(RUN) signoff run signoff/synth.toml -j 8
	@echo "signoff/pending:"; cat signoff/pending

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/loop_logic.vvp -s loop_logic rtl/dsm1.sv rtl/dtc_coder.sv benches/cosim/loop_logic.sv

vco model quad pfdcp: setup
	$(RUN) signoff sim signoff/synth.toml $@ --corner $(CORNER)

pfd:
	$(RUN) signoff sim signoff/synth.toml pfd --corner $(CORNER)

# short reads of the vco bench against 600 ns runs, bands 0 and 15, not in ci
vco-settled: setup
	$(RUN) SUISEN_CORNER=$(CORNER) SUISEN_DIR=build/vco_settled/$(CORNER) python3 -m suisen.vco --settled

mmd dtc pump: setup
	$(RUN) SUISEN_CORNER=$(CORNER) SUISEN_DIR=build/$@/$(CORNER) python3 -m suisen.$@

plots: setup
	$(RUN) SUISEN_CORNER=tt SUISEN_DIR=build/plots python3 -m suisen.vco --plot doc/tuning_curves.png

# the model bench at one corner, drawing doc/phase_noise.png
phase-noise: setup
	$(RUN) SUISEN_CORNER=$(CORNER) SUISEN_DIR=build/phase_noise/$(CORNER) python3 -m suisen.model_bench --plot doc/phase_noise.png

clean:
	rm -rf build
