PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/bloquad.toml
CORNER ?= tt

.PHONY: test layout layout-plot lock coldstart coldstart-plot codes bringup vco vco-drift divider loop-whole filter-start flow power temperature-sweep quad-mismatch plots crossings clean

# What continuous integration runs. The drawn divider's own configuration runs beside the
# macro's, its report follows the macro's, and the target fails when either fails. signoff
# starts every bench run of the macro at once, and the benches share one token a core, the
# loop bench's first and then the model's and the order runs', so the long chains start at
# once and run at full speed while the other benches share the cores left. The divider's few
# short runs take no token, so they need not wait behind the long chains. Every bench runs
# its own simulations.
test: layout
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	work=$$(mktemp -d); \
	signoff run signoff/cml_div2.toml > $$work/drawn.log 2>&1 & drawn_pid=$$!; \
	BLOQUAD_SIM_TOKENS=$$work/tokens signoff run -j 48 $(CONFIG); status=$$?; \
	wait $$drawn_pid; drawn=$$?; \
	echo "signoff run signoff/cml_div2.toml"; cat $$work/drawn.log; \
	rm -rf $$work; [ $$drawn -ne 0 ] && exit $$drawn; exit $$status

# the drawn divider, which both configurations read (PYTHON_EXE must have klayout.db)
layout:
	$(PYTHON_EXE) layout/cml_div2.py

layout-plot: layout
	$(PYTHON) layout/plot_cml_div2.py build/gds/cml_div2.gds doc/plots/cml_div2_layout.png

# the closed loop at the typical corner
lock: layout
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/bloquad.sim.loop/spec/loop/tt doc/plots/lock_transient.png

# the bring-up library and the cold start of the logic around the plant
bringup:
	mkdir -p build/logic
	g++ -std=c++17 -O2 -Wall -Wextra -Werror -shared -fPIC -o build/logic/libbloquad_bringup.so -x c++ bringup/bloquad_bringup.c

# the plant is the one the model bench fits at tt
PLANT ?= build/signoff/bloquad.sim.model/spec/model/tt/model/plant.json
coldstart: layout
	signoff sim $(CONFIG) model --corner tt
	$(MAKE) coldstart-plot

coldstart-plot:
	$(PYTHON) tb/coldstart.py $(PLANT) --folder build/coldstart
	$(PYTHON) tb/plot_coldstart.py build/coldstart/coldstart.json doc/plots/cold_start.png "Cold start at tt, the logic in Icarus around the plant that the model bench fitted (model)"

# the window figures of every pump code, from which the code was chosen
codes: layout
	MODEL_CODES=all signoff sim $(CONFIG) model --corner $(CORNER)

# every band at five control voltages, with the gain, amplitude, current and bank figures
vco: layout
	signoff sim $(CONFIG) vco_sweep --corner $(CORNER)

# each band's reach at -40 and 125 c at the corner's process and supply
vco-drift: layout
	signoff sim $(CONFIG) vco_drift --corner $(CORNER)

divider: layout
	signoff sim $(CONFIG) cml_div2 --corner $(CORNER)

# the whole loop on transistors from a 1 ns phase error, with its CPU time
loop-whole: layout
	signoff sim $(CONFIG) loop_whole --corner tt

# the cold start from en_bias through the first band count, with the bias filters shorted
filter-start: layout
	signoff sim $(CONFIG) filter_start --corner $(CORNER)

# each block's power in a locked run of the whole macro at tt
power: layout
	signoff sim $(CONFIG) power_split --corner tt

# the oscillator and quad benches at five temperatures, typical process and supply
TEMPERATURES := -40,0,27,85,125
# both benches run even when the first misses a row, and the target fails if either does
temperature-sweep: layout
	signoff sim $(CONFIG) vco --corner tt --at temp=$(TEMPERATURES); vco=$$?; \
	signoff sim $(CONFIG) quad --corner tt --samples 0 --at temp=$(TEMPERATURES); quad=$$?; \
	[ $$vco -ne 0 ] && exit $$vco; exit $$quad

# the quad bench over thirty mismatch seeds at tt
quad-mismatch: layout
	signoff sim $(CONFIG) quad --corner tt --samples 30

# the logic through the stock OpenROAD flow to routing, timed at its slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# each block's shortest bench at the crossings of the specification's ranges, outside ci
crossings: layout
	$(PYTHON) benches/crossings.py $(BENCHES)

plots:
	$(PYTHON) benches/plot_tuning.py build/signoff/bloquad.sim.vco_sweep/spec/vco_sweep/$(CORNER) doc/plots/tuning_curves.png

clean:
	rm -rf build
