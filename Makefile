# RINDA: build, the main job and the tests.
#   make slice    the main job: the whole slice at the typical corner (signoff sim)
#   make test     the tests: measurement tests, the sequencer's Icarus bench, and the
#                 sign-off run (signoff run signoff/rinda.toml), as CI runs them
#   make bench B=NAME [C=CORNER]   one bench at one corner while working
#   make gds          the drawn buffer's GDS from its klayout.db script (build/gds/)
#   make layout-png   the layout picture doc/rinda_buf_layout.png from that GDS
#   make crossings    each block's shortest bench at the crossings, once outside CI
#   make plots        the datasheet's curves and tables from the last sign-off run
#   make flow         the sequencer through the ORFS flow alone (build/flow)
# Needs: ngspice 45 with XSPICE d_cosim, Icarus Verilog, python3 with numpy, pytest and
# matplotlib, Yosys and OpenROAD with ORFS under $FLOW_HOME, the SKY130 kit under
# $PDK_ROOT, and the sign-off command `signoff`.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/rinda.toml
C ?= tt

.PHONY: all cosim gds layout-png crossings plots flow slice bench test test-measure test-seq signoff clean

all: cosim

# the co-simulated sequencer that the slice bench loads through d_cosim
cosim: build/cosim/rinda_seq_cosim.vvp
build/cosim/rinda_seq_cosim.vvp: rtl/rinda_seq.sv tb/rinda_seq_cosim.sv tb/build_cosim.sh
	bash tb/build_cosim.sh

# the drawn buffer, which every bench simulates as extracted
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

gds:
	$(KLAYOUT_PYTHON) layout/rinda_buf.py build/gds/rinda_buf.gds

layout-png: gds
	$(KLAYOUT_PYTHON) layout/rinda_buf_png.py build/gds/rinda_buf.gds doc/rinda_buf_layout.png

slice: cosim gds
	signoff sim $(CONFIG) slice --corner tt

bench: cosim gds
	signoff sim $(CONFIG) $(B) --corner $(C)

# crossings of the specification's ranges, outside CI; logs in build/crossings
CROSSINGS := bench/crossings.toml
CROSS_BENCHES := dacstep shped loop bias lsdelay race

crossings: cosim gds
	mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do \
	  signoff sim $(CROSSINGS) $$b --corner ss_cold --at temp=105 -j 1 > build/crossings/$$b.ss_hot.log 2>&1; \
	  signoff sim $(CROSSINGS) $$b --corner ss_cold --at vdd=5.5 -j 1 > build/crossings/$$b.ss_cold_5v5.log 2>&1; \
	  signoff sim $(CROSSINGS) $$b --corner ff_hot --at vdd=4.5 -j 1 > build/crossings/$$b.ff_hot_4v5.log 2>&1; \
	  signoff sim $(CROSSINGS) $$b --corner tt_rlow -j 1 > build/crossings/$$b.tt_rlow.log 2>&1; \
	  signoff sim $(CROSSINGS) $$b --corner tt_rhigh -j 1 > build/crossings/$$b.tt_rhigh.log 2>&1; \
	done; grep -h '^row' build/crossings/*.log

flow:
	bash flow/run_flow.sh

# datasheet curves and tables from the last sign-off run
RUN ?= build/signoff/rinda
BUF_RUN ?= build/signoff/rinda_buf

plots:
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON) doc/ds_tables.py $(RUN) --buffer-run $(BUF_RUN)

test-measure:
	$(PYTHON) -m pytest -q measure/tests

test-seq:
	bash tb/run_tb.sh

signoff: cosim gds
	signoff run $(CONFIG)
	signoff run signoff/rinda_buf.toml

test: cosim gds test-measure test-seq signoff

clean:
	rm -rf build
