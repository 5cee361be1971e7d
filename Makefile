# ----------------------------------------------------------------------
# Makefile   arrsteer benches, tests and sign-off
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/arrsteer.toml
CORNER  ?= tt

.PHONY: setup test sparams signoff trim trim16 chain func settle idd stb startup model \
        cv hybrid dac buf bias bit blocks variant datasheet run-times clean \
        layout extract trim-codes nodesets table logic flow cosim

#==== set-up ============================================================

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }

#==== main job and tests ================================================

sparams: setup extract
	signoff sim $(CONFIG) sp --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extract cosim
	signoff run $(CONFIG)
	signoff run signoff/arrsteer_loads.toml
	signoff run signoff/arrsteer_bit180.toml

#==== drawn loads and bit ==============================================
# Magic gives one finger of each varactor net the whole net's source
# junction again; layout/junctions.py gives each finger its own share.
# The bit's switches have source and drain on different nets, where
# Magic shares each strip between its two fingers, so its netlist of the
# bit is simulated as it is.

layout: setup
	$(PYTHON) layout/loads.py
	$(PYTHON) layout/bit180.py

extract: layout
	signoff extract layout/extract.toml
	$(PYTHON) layout/junctions.py
	signoff extract signoff/arrsteer_bit180.toml

#==== generated bench inputs ============================================
# Both are committed. Remake them after a change of the RF path
# (trim-codes) or of the control blocks (nodesets).

trim-codes: setup extract
	signoff sim $(CONFIG) sp --corner tt --samples 0 --out build/trim_codes
	$(PYTHON) benches/trim_codes.py build/trim_codes/spec/sp/tt

nodesets: setup extract
	signoff sim $(CONFIG) sp --corner tt --samples 0 --out build/nodesets
	$(PYTHON) benches/nodesets.py build/nodesets/spec/sp/tt/run.sp

#==== register frames ===================================================
# Frames that write the sixteen-state table of the last sign-off run's
# trim at CORNER into arrsteer_ctrl, and the outputs each LOAD must give.

TRIM_RUN ?= build/signoff/arrsteer/spec/trim16/$(CORNER)

table: setup
	@test -f $(TRIM_RUN)/trim16_table.json || { echo "no trim16 run in $(TRIM_RUN): run make signoff or make trim16 first"; exit 1; }
	mkdir -p build/table
	$(PYTHON) -m arrsteer.table $(TRIM_RUN)/trim16_table.json \
	  --frames build/table/frames_$(CORNER).hex --expect build/table/expect_$(CORNER).hex

#==== register co-simulation ============================================
# func runs the register in Verilator through d_cosim: Icarus's libvvp
# runs once per process, and each of the tester's analyses before the
# transient starts d_cosim afresh. vlnggen names its library after a .v
# source and leaves a bare .so for these .sv files, so it is renamed.

COSIM_RTL := rtl/arrsteer_ctrl_cosim.sv rtl/arrsteer_ctrl.sv

cosim: build/cosim/arrsteer_ctrl.so build/cosim/func_stimulus.txt

build/cosim/arrsteer_ctrl.so: $(COSIM_RTL)
	rm -rf build/cosim/verilator
	mkdir -p build/cosim/verilator
	cd build/cosim/verilator && ngspice vlnggen -- --top-module arrsteer_ctrl_cosim $(abspath $(COSIM_RTL))
	mv build/cosim/verilator/.so $@

build/cosim/func_stimulus.txt: benches/func_stimulus.py arrsteer/table.py
	mkdir -p build/cosim
	$(PYTHON) benches/func_stimulus.py $@

#==== register benches ==================================================
# The Icarus benches of arrsteer_ctrl (seconds), and its stock flow
# (ORFS, sky130hd, about 3 minutes on 2 threads), timed at the slow and
# fast Liberty.

logic flow: setup
	signoff sim $(CONFIG) $@ --corner tt

#==== row benches, one corner ===========================================

func: cosim

trim trim16 chain func settle idd stb startup model: setup extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

#==== block benches, every corner =======================================

cv hybrid dac buf bias bit: setup extract
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $@ --corner $$corner || exit 1; done

blocks: cv hybrid dac buf bias bit

clean:
	rm -rf build

#==== design variants ===================================================
# A variant is a patch applied to a copy of the project in
# build/variant_NAME; the product files are never changed. A patch to
# the drawn loads' schematic runs with VFLAGS=--schematic.

VARIANT ?= g0
BENCH   ?= trim
VFLAGS  ?=

variant: setup
	rm -rf build/variant_$(VARIANT)
	mkdir -p build/variant_$(VARIANT)
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/variant_$(VARIANT)
	cd build/variant_$(VARIANT) && patch -p1 < benches/variants/$(VARIANT).patch
	cd build/variant_$(VARIANT) && { [ "$(VFLAGS)" = --schematic ] || $(MAKE) extract; } && signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 $(VFLAGS)

#==== datasheet table and curves ========================================
# Made from the run folders of the last `make signoff` in
# build/signoff/arrsteer/spec/; a missing folder stops the target.

run-times: setup
	$(PYTHON) doc/run_times.py

datasheet: setup
	$(PYTHON) doc/values_table.py
	$(PYTHON) doc/plot_sp.py
	$(PYTHON) doc/plot_trim.py
	$(PYTHON) doc/plot_model.py
	$(PYTHON) doc/plot_chain.py
