# Ledvern make targets

PYTHON ?= python3
CORNER ?= tt
LEAVES := ldv_bias ldv_inbuf ldv_stage ldv_dac ldv_tapbuf ldv_outbuf ldv_vdtc ldv_pfd \
          ldv_cp ldv_int2 ldv_cmp ldv_des4 ldv_sampler ldv_pi
LEAF_BENCHES := $(addprefix bench-,$(LEAVES)) bench-cosim_smoke
RTL := rtl/ledvern_sync.sv rtl/ledvern_reset_sync.sv rtl/ledvern_regs.sv rtl/ledvern_interp.sv \
       rtl/ledvern_logic.sv
VVP := build/logic/ledvern_cosim.vvp build/logic/ledvern_cosim_vcd.vvp
# The kit's BSIM-CMG rebuilt with Newton limiting, named in [spice] of the sign-off configuration
MODEL := build/model/bsimcmg.osdi

.PHONY: all deps model logic detector loop loop-full line crossings test unit leaves pfd-sweep signoff plots $(LEAF_BENCHES) clean

all: loop

# Install the Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib cocotb pytest

# Build the step-clamped model outside the sources
model: $(MODEL)

$(MODEL): scripts/clamped_model.py
	$(PYTHON) scripts/clamped_model.py build/model

# Build the logic for d_cosim
logic: $(VVP)

# The wrapper goes first so that rtl/ takes its timescale
build/logic/ledvern_cosim.vvp: benches/cosim/ledvern_cosim.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/ledvern_cosim_vcd.vvp: benches/cosim/ledvern_cosim.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -DDUMP_VCD -o $@ $^

# Run the closed loop at a corner and draw the lock transient
loop: deps logic $(MODEL)
	$(PYTHON) benches/loop.py --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py build/loop/$(CORNER) doc/plots/lock_transient.png

# Run the whole transistor loop at a corner, outside CI
loop-full: deps logic $(MODEL)
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --out build/loop-full/$(CORNER)

# Run the line bench at a corner and draw the tuning curves
line: deps $(MODEL)
	$(PYTHON) benches/line.py --corner $(CORNER)
	$(PYTHON) scripts/plot_tuning.py build/line/$(CORNER) doc/plots/tuning_$(CORNER).png "line bench at $(CORNER)"

# Run one leaf bench, e.g. make bench-ldv_stage
$(LEAF_BENCHES): bench-%: logic $(MODEL)
	$(PYTHON) -m ledvern.spice benches/$*.sp --corner $(CORNER)

leaves: $(LEAF_BENCHES)

# Sweep the PFD's transfer near zero at the corners where a dead zone would show first
pfd-sweep: $(MODEL)
	$(PYTHON) -m ledvern.spice benches/ldv_pfd.sp --corner ff --out build/pfd-sweep/ff
	$(PYTHON) -m ledvern.spice benches/ldv_pfd.sp --corner ss_cold --out build/pfd-sweep/ss_cold

# Every leaf bench at the five crossings of the specification's ranges, outside CI
crossings: logic $(MODEL)
	$(PYTHON) scripts/crossings.py --jobs 8

# The detector with its real neighbours takes 30 to 40 minutes, so it runs outside CI
detector: logic $(MODEL)
	$(PYTHON) -m ledvern.spice benches/detector.sp --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# Run everything that CI tests
test: deps logic $(MODEL)
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -j8 leaves pfd-sweep

signoff: logic $(MODEL)
	signoff run signoff/ledvern.toml

clean:
	rm -rf build
