# deslo: fractional-N clock generator, IHP SG13G2.
#
#   make loop CORNER=tt FCW=0.58   settle the loop on the behavioural oscillator and
#                                  dividers fitted at CORNER, then ten reference
#                                  cycles all on transistors; prints the drift
#   make model CORNER=tt           every block bench and the oscillator rows
#   make test                      pytest and signoff run signoff/deslo.toml, side by side
#   make relock FCW=0.789          step the word across the range on the model at CORNER;
#                                  prints the relock time
#   make logic                     the control logic's bench and reset test (Icarus)
#   make cosim                     compiles the modulator for ngspice's d_cosim
#
# Later work (budget, layout, datasheet) is not built yet: those targets
# say so and fail.

CORNER ?= tt
FCW    ?= 0.58
PYTHON ?= python3
COSIM  := build/cosim/mash_cosim.vvp
RTL    := rtl/mash111.sv model/mash_cosim.sv

.PHONY: all loop model logic test pytest signoff cosim args relock budget layout datasheet clean

all: loop

# Bad input stops here, before anything is built or run.
args:
	@$(PYTHON) benches/deslo.py args --corner '$(CORNER)' --fcw '$(FCW)'

cosim: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s mash_cosim -o $@ $(RTL)

loop:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory cosim
	$(PYTHON) benches/deslo.py loop --corner $(CORNER) --fcw $(FCW) --plot doc/lock_transient_$(CORNER).png

model:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory cosim
	$(PYTHON) benches/deslo.py model --corner $(CORNER) --fcw $(FCW) --plot doc/tuning_curves_$(CORNER).png

logic:
	$(PYTHON) benches/logic.py

pytest: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/deslo.toml

# The README's test command: the project's tests and the sign-off run side by side
# (pytest takes one core, mostly while signoff's planted faults leave cores idle),
# each to its log; the logs are printed pytest first, so the last line is the
# sign-off's verdict (only SIGNOFF PASS is signed off). Fails if either fails.
test: cosim
	@mkdir -p build
	@rm -f build/pytest.log build/pytest.rc build/signoff.log
	@( $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.rc ) & \
	signoff run signoff/deslo.toml > build/signoff.log 2>&1; s=$$?; wait; \
	echo "$(PYTHON) -m pytest -q tests"; cat build/pytest.log; \
	echo "signoff run signoff/deslo.toml"; cat build/signoff.log; \
	p=$$(cat build/pytest.rc 2>/dev/null || echo 1); \
	[ "$$p" = 0 ] || echo "make test: pytest exited $$p" >&2; \
	[ "$$p" = 0 ] && [ "$$s" = 0 ]

# Bad input stops in model/run.py before anything runs.
relock:
	@$(MAKE) --no-print-directory args
	$(PYTHON) model/run.py relock --corner $(CORNER) --fcw $(FCW)

budget layout datasheet:
	@echo "deslo: make $@ is not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
