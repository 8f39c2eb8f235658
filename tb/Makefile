# The logic's tests (run from the top: `make cocotb`, or `make -C tb`).
#   make -C tb          cocotb regression of rtl/ on Icarus, each tb/test_*.py on its
#                       own TOPLEVEL; prints tests and failures, fails on any failed
#                       test (needs cocotb: the project's .venv). BUILD= sets the
#                       build folder, ONLY=test_monitor,test_regs a subset
#   make -C tb synth    Yosys (read_slang) to sg13g2_stdcell, typ: clkgen, the whole
#                       logic (TOPS="clkgen regs ..." for blocks on their own); fails
#                       on a latch; prints cells, flops and area
#   make -C tb smoke    compiles tb/loop_cosim.v for d_cosim and runs tb/cosim_smoke.sp
#                       in ngspice; prints its figures
PYTHON ?= python3
ROOT   := $(abspath ..)
SMOKE  := $(ROOT)/build/runs/rtl_cosim
BUILD  ?= $(ROOT)/build/runs/rtl_cocotb
ONLY   ?=

.PHONY: all cocotb synth smoke

all: cocotb

cocotb:
	$(PYTHON) run_cocotb.py --build $(BUILD) $(if $(ONLY),--only $(ONLY))

TOPS   ?=

synth:
	./synth.sh $(TOPS)

smoke:
	./build_cosim.sh $(SMOKE) -Ploop_cosim.PRE_C=40 -Ploop_cosim.PRE_INT=32000
	cp cosim_smoke.sp $(SMOKE)/
	printf 'set num_threads=1\n' > $(SMOKE)/.spiceinit
	cd $(SMOKE) && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@! grep -E 'mismatched XSPICE/co-simulator|Unable to open input file|failed to load simulation binary' \
	  $(SMOKE)/cosim_smoke.log || { echo "smoke: the logic did not load (T8)" >&2; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' $(SMOKE)/cosim_smoke.log
	@echo "log: $(SMOKE)/cosim_smoke.log"
