# Real-number model: mudsit_model and mudsit_cal under Verilator, with cocotb's VPI entry

MODEL_DIR := build/model
MODEL_SOURCES := model/mudsit_model.sv rtl/mudsit_cal.sv
COCOTB_SHARE = $(shell $(PYTHON) -c "import cocotb_tools.config as c; print(c.share_dir)")
COCOTB_LIBS = $(shell $(PYTHON) -c "import cocotb_tools.config as c; print(c.libs_dir)")

.PHONY: model model-tone
model: $(MODEL_DIR)/mudsit_model

# Only the model's ports are public, because --public-flat-rw made every frame several times slower.
# The optimisation levels go to the make of the C++ itself, because verilator's -MAKEFLAGS reaches
# only its own --build. verilated.mk alone compiles with -Os, which took 1.3 times the CPU of -O2
# for the same results.
MODEL_OPT := OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2

$(MODEL_DIR)/mudsit_model: $(MODEL_SOURCES) model/model.mk
	rm -rf $(MODEL_DIR)/obj
	mkdir -p $(MODEL_DIR)/obj
	verilator -cc --exe --vpi --timing -O3 -Mdir $(MODEL_DIR)/obj --top-module mudsit_model \
	  --prefix Vtop -o mudsit_model \
	  -LDFLAGS "-Wl,-rpath,$(COCOTB_LIBS) -L$(COCOTB_LIBS) -lcocotbvpi_verilator" \
	  $(COCOTB_SHARE)/lib/verilator/verilator.cpp $(MODEL_SOURCES) > $(MODEL_DIR)/verilate.log
	$(MAKE) -s -C $(MODEL_DIR)/obj -f Vtop.mk $(MODEL_OPT) > $(MODEL_DIR)/compile.log
	cp $(MODEL_DIR)/obj/mudsit_model $@

# Tone sweep outside CI, printed for the design notes
model-tone: model
	$(PYTHON) model/tone_sweep.py

# Count statistics outside CI, printed for the design notes
.PHONY: model-counts
model-counts: model
	$(PYTHON) model/count_statistics.py
