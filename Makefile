# deslo: fractional-N clock generator, IHP SG13G2.
#
#   make loop CORNER=tt FCW=0.58   settle the loop on the behavioural oscillator and
#                                  dividers fitted at CORNER, then ten reference
#                                  cycles all on transistors; prints the drift
#   make model CORNER=tt           every block bench and the oscillator rows
#   make test                      pytest and signoff run on each configuration in signoff/
#                                  (deslo.toml, pfd.toml), side by side
#   make layout CORNER=tt          draw the phase detector (layout/pfd.tcl in Magic), its DRC,
#                                  LVS and extraction through signoff, then the loop at CORNER
#                                  on the extracted detector; prints the lock figures
#   make relock FCW=0.789          step the word across the range on the model at CORNER;
#                                  prints the relock time
#   make budget CORNER=ss          the phase-noise and jitter budget at CORNER (an estimate):
#                                  prints it, draws doc/phase_noise_CORNER.png
#   make logic                     the control logic's bench and reset test (Icarus)
#   make flow                      the logic through OpenROAD-flow-scripts on the kit's
#                                  platform, its DRC and LVS; prints slack and violations
#   make datasheet                 writes doc/datasheet.md from the last sign-off run
#   make cosim                     compiles the modulator for ngspice's d_cosim

CORNER ?= tt
FCW    ?= 0.58
PYTHON ?= python3
COSIM  := build/cosim/mash_cosim.vvp
RTL    := rtl/mash111.sv model/mash_cosim.sv
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PFD_GDS := build/layout/pfd.gds
PFD_EXT := build/extracted/pfd.spice
# every configuration in signoff/ but the locked limits files, deslo's last
CONFIGS := $(filter-out deslo %.limits,$(basename $(notdir $(wildcard signoff/*.toml)))) deslo

.PHONY: all loop model logic flow test pytest signoff cosim args relock budget layout layout-draw layout-extract layout-png datasheet clean

all: loop

# Bad input stops here, before anything is built or run.
args:
	@$(PYTHON) benches/deslo.py args --corner '$(CORNER)' --fcw '$(FCW)'

cosim: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s mash_cosim -o $@ $(RTL)

# The drawn detector: Magic runs layout/pfd.tcl, which writes the .mag and GDS into
# build/layout/; the extraction (capacitance only) is signoff's, which every bench
# outside signoff reads (inside signoff, signoff extracts it again).
layout-draw: $(PFD_GDS)

$(PFD_GDS): layout/pfd.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pfd.tcl > build/layout/magic.log 2>&1 < /dev/null \
	  || { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "layout: Magic wrote no $@" >&2; exit 1; }

layout-extract: $(PFD_EXT)

$(PFD_EXT): $(PFD_GDS) blocks/pfd.spice
	signoff extract signoff/pfd.toml pfd
	@test -s $@ || { echo "layout: signoff extract wrote no $@" >&2; exit 1; }

# The layout's picture (committed): KLayout's Python module under $$PYTHON_EXE.
layout-png: $(PFD_GDS)
	$${PYTHON_EXE:-python3} layout/png.py $(PFD_GDS) doc/pfd_layout.png --commit $$(git rev-parse --short HEAD)

# DRC, LVS and extraction of the drawn detector, then the loop at CORNER on its extraction.
layout:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory layout-extract cosim
	signoff run signoff/pfd.toml --only drc,lvs,pex -v
	$(PYTHON) benches/deslo.py loop --corner $(CORNER) --fcw $(FCW)

loop:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory cosim layout-extract
	$(PYTHON) benches/deslo.py loop --corner $(CORNER) --fcw $(FCW) --plot doc/lock_transient_$(CORNER).png

model:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory cosim layout-extract
	$(PYTHON) benches/deslo.py model --corner $(CORNER) --fcw $(FCW) --plot doc/tuning_curves_$(CORNER).png

logic:
	$(PYTHON) benches/logic.py

pytest: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout-draw
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

# The README's test command: the project's tests and signoff on each configuration
# (deslo.toml, pfd.toml) side by side (pytest takes one core, mostly while signoff's
# planted faults leave cores idle), each to its log. The logs are printed pytest first,
# then each sign-off run with its verdict, deslo's last, so the last line is deslo's
# verdict (only SIGNOFF PASS is signed off). Fails if pytest fails or any sign-off run
# exits non-zero (SIGNOFF FAIL or ERROR).
test: cosim layout-extract
	@mkdir -p build
	@rm -f build/pytest.log build/pytest.rc $(foreach c,$(CONFIGS),build/signoff-$(c).log build/signoff-$(c).rc)
	@( $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.rc ) & \
	for c in $(CONFIGS); do \
	  ( signoff run signoff/$$c.toml > build/signoff-$$c.log 2>&1; echo $$? > build/signoff-$$c.rc ) & \
	done; wait; \
	echo "$(PYTHON) -m pytest -q tests"; cat build/pytest.log; \
	ok=1; p=$$(cat build/pytest.rc 2>/dev/null || echo 1); \
	[ "$$p" = 0 ] || { ok=0; echo "make test: pytest exited $$p" >&2; }; \
	for c in $(CONFIGS); do \
	  echo "signoff run signoff/$$c.toml"; cat build/signoff-$$c.log; \
	  s=$$(cat build/signoff-$$c.rc 2>/dev/null || echo 1); \
	  [ "$$s" = 0 ] || { ok=0; echo "make test: signoff run signoff/$$c.toml exited $$s" >&2; }; \
	done; \
	[ "$$ok" = 1 ]

# Bad input stops in model/run.py before anything runs.
relock:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory cosim layout-extract
	$(PYTHON) model/run.py relock --corner $(CORNER) --fcw $(FCW)

# The noise budget: the block benches it reads, the oscillator's impulse sensitivity and
# .noise, the edges' and the regulator's noise, the loop's transfer from the same run's figures.
budget:
	@$(MAKE) --no-print-directory args
	@$(MAKE) --no-print-directory cosim layout-extract
	$(PYTHON) benches/deslo.py budget --corner $(CORNER) --plot doc/phase_noise_$(CORNER).png

flow:
	$(PYTHON) flow/run.py

# The datasheet, from the last sign-off run's tables (build/signoff/) and the README.
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
