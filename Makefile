PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SHELL := /bin/bash

CELLS := ota lowpass_filter doublet load_cmfb offset_dac mixer_quad lo_buffer bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/dumtanh.toml
BENCHES := gain im3 noise stability startup dac model
CORNER ?= tt
DIE ?= 2

.PHONY: all netlist test typ check corners trim headroom reltol timestep cputime model model-build acpr datasheet datasheet-run im3-running clean
all: netlist model-build

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt; plain ngspice decks need it back
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

test:
	tclsh tests/all.tcl

# every bench at the typical corner with its figures, then the benches that missed or failed
typ: netlist layout model-build
	@failed=""; \
	for bench in $(BENCHES) headroom trim trim_edge; do \
	  signoff sim $(CONFIG) $$bench --corner tt || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "make typ: missed or failed at tt:$$failed"; exit 1; fi

corners: netlist layout model-build
	for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
	  for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

trim: netlist layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples $(DIE)

# the specification's two tones through the running LO, outside CI (about 190,000 time points a corner)
im3-running: netlist layout
	signoff sim $(CONFIG) im3_running --corner $(CORNER)

# one call, since each signoff sim empties the bench's folder
headroom: netlist layout
	signoff sim $(CONFIG) headroom --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
	tclsh bench/headroom/table.tcl doc/headroom.rst

# one tt die and the im3 bench again at reltol 1e-5
reltol: netlist layout
	signoff sim $(CONFIG) im3 --corner tt
	signoff sim $(CONFIG) trim --corner tt --samples 0
	tclsh bench/reltol/run.tcl doc/reltol.rst

# the gain bench and one tt die again at maximum time steps of 1, 2 and 4 ps
timestep: netlist layout
	signoff sim $(CONFIG) gain --corner tt
	signoff sim $(CONFIG) trim --corner tt --samples 0
	tclsh bench/reltol/run.tcl --step doc/reltol.rst

# both sign-offs at once, since the drawn blocks' DRC runs on one core for half an hour;
# the core's report is printed after the channel's
check: netlist layout model-build test
	@mkdir -p build
	signoff run signoff/core.toml > build/core-signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$core; drawn=$$?; \
	cat build/core-signoff.log; \
	tclsh bench/cputime.tcl build/signoff/dumtanh || channel=1; \
	test $$drawn -eq 0 && test $$channel -eq 0

cputime:
	tclsh bench/cputime.tcl build/signoff/dumtanh

# the behavioural model in Verilator
MODEL := build/model/obj/Vmodel_bench
model-build: $(MODEL)

$(MODEL): model/dumtanh_model.sv model/model_bench.sv
	@mkdir -p build/model
	verilator --binary --timing -O2 --top-module model_bench -Mdir build/model/obj $^ > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

# fit the model at a corner and run it
model: netlist layout model-build
	signoff sim $(CONFIG) model --corner $(CORNER)

# the model's ACPR at a corner, with its spectrum
acpr: model
	tclsh bench/model/acpr.tcl build/signoff/dumtanh.sim.model/spec/model/$(CORNER)

# the datasheet of a whole signoff run, with its plots
RUN ?= build/signoff/dumtanh
datasheet: datasheet-run netlist layout model-build
	tclsh doc/gen/datasheet.tcl $(RUN)

datasheet-run:
	@test -d $(RUN) || { echo "make datasheet: no signoff run in $(RUN) (make check, or signoff run $(CONFIG))"; exit 1; }

# drawn cells from their Magic scripts
LAYOUTS := mixer_quad doublet lo_buffer ota lowpass_filter offset_dac load_cmfb bias
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1
	@grep -q '^$*: ' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@grep '^$*: ' build/layout/$*.log

# sizes read from the schematics; the filter places the drawn OTA
build/layout/lo_buffer.gds: build/xschem/lo_buffer.spice
build/layout/offset_dac.gds: build/xschem/offset_dac.spice
build/layout/ota.gds: build/xschem/ota.spice
build/layout/lowpass_filter.gds: build/layout/ota.gds build/xschem/lowpass_filter.spice
build/layout/load_cmfb.gds: build/xschem/load_cmfb.spice
build/layout/bias.gds: build/xschem/bias.spice

clean:
	rm -rf build
