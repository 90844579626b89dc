# RINDA: build, the main job and the tests.
#   make slice    the main job: the whole slice at the typical corner (signoff sim)
#   make test     the tests: measurement tests, the sequencer's Icarus bench, and the
#                 sign-off run (signoff run signoff/rinda.toml), as CI runs them
#   make bench B=NAME [C=CORNER]   one bench at one corner while working
#   make gds          the drawn buffer's GDS from its klayout.db script (build/gds/)
#   make layout-png   the layout picture doc/rinda_buf_layout.png from that GDS
# Needs: ngspice 45 with XSPICE d_cosim, Icarus Verilog, python3 with numpy and pytest,
# the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/rinda.toml
C ?= tt

.PHONY: all cosim gds layout-png slice bench test test-measure test-seq signoff clean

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
