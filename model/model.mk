# ------------------------------------------------------------------------
# model.mk    phase-domain model, Verilated logic and model tests
# ------------------------------------------------------------------------
# Included from the top-level Makefile, so paths start at the repository
# root.

MODEL_BUILD    := build/model
MODEL_VL_DIR   := $(MODEL_BUILD)/verilated
MODEL_VL_ROOT   = $(shell verilator --getenv VERILATOR_ROOT)
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP
MODEL_RTL      := $(sort $(filter-out rtl/ilcm_track%,$(wildcard rtl/ilcm_*.sv)))

MODEL_LIBRARY  := params tank injection divider reference noise simulator runs
MODEL_TESTS    := check main test_params test_physics test_noise test_logic

MODEL_LIB_OBJ  := $(MODEL_LIBRARY:%=$(MODEL_BUILD)/%.o)
MODEL_VL_OBJ   := $(MODEL_BUILD)/verilated_control.o
MODEL_MAIN_OBJ := $(MODEL_BUILD)/ilcm_model.o
MODEL_TEST_OBJ := $(MODEL_TESTS:%=$(MODEL_BUILD)/tests/%.o)
MODEL_VL_LIBS  := $(MODEL_VL_DIR)/libVilcm_ctrl.a $(MODEL_VL_DIR)/libverilated.a

# --- Verilated logic -----------------------------------------------------

# Warnings are printed but do not stop the build, so that a lint finding in
# the logic still leaves a model to run.
$(MODEL_VL_DIR)/Vilcm_ctrl.mk: $(MODEL_RTL)
	@test -n "$(MODEL_RTL)" || { echo "model: no rtl/ilcm_*.sv to Verilate" >&2; exit 1; }
	rm -rf $(MODEL_VL_DIR)
	@mkdir -p $(MODEL_VL_DIR)
	verilator --cc -Wno-fatal --top-module ilcm_ctrl --Mdir $(MODEL_VL_DIR) $(MODEL_RTL)

$(MODEL_VL_LIBS) &: $(MODEL_VL_DIR)/Vilcm_ctrl.mk
	$(MAKE) -s -C $(MODEL_VL_DIR) -f Vilcm_ctrl.mk CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O2 \
	    OPT_GLOBAL=-O2 CFG_CXXFLAGS_STD=-std=c++17 libVilcm_ctrl.a libverilated.a

$(MODEL_VL_OBJ): model/verilated_control.cpp $(MODEL_VL_LIBS)
	$(CXX) $(MODEL_CXXFLAGS) -isystem $(MODEL_VL_DIR) -isystem $(MODEL_VL_ROOT)/include \
	    -isystem $(MODEL_VL_ROOT)/include/vltstd -c $< -o $@

# --- Objects -------------------------------------------------------------

$(MODEL_LIB_OBJ) $(MODEL_MAIN_OBJ): $(MODEL_BUILD)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_TEST_OBJ): $(MODEL_BUILD)/tests/%.o: model/tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

-include $(MODEL_LIB_OBJ:.o=.d) $(MODEL_VL_OBJ:.o=.d) $(MODEL_MAIN_OBJ:.o=.d) $(MODEL_TEST_OBJ:.o=.d)

# --- Library and programs ------------------------------------------------

# One archive holds the model and the Verilated logic with its runtime.
$(MODEL_BUILD)/libilcm_model.a: $(MODEL_LIB_OBJ) $(MODEL_VL_OBJ) $(MODEL_VL_LIBS)
	rm -f $@
	{ echo "create $@"; \
	  for library in $(MODEL_VL_LIBS); do echo "addlib $$library"; done; \
	  for object in $(MODEL_LIB_OBJ) $(MODEL_VL_OBJ); do echo "addmod $$object"; done; \
	  echo save; echo end; } | ar -M
	ranlib $@

$(MODEL_BUILD)/ilcm_model: $(MODEL_MAIN_OBJ) $(MODEL_BUILD)/libilcm_model.a
	$(CXX) $^ -pthread -o $@

$(MODEL_BUILD)/model_tests: $(MODEL_TEST_OBJ) $(MODEL_BUILD)/libilcm_model.a
	$(CXX) $^ -pthread -o $@

# --- Targets -------------------------------------------------------------

.PHONY: model test-model

model: $(MODEL_BUILD)/libilcm_model.a $(MODEL_BUILD)/ilcm_model $(MODEL_BUILD)/model_tests

test-model: model
	$(MODEL_BUILD)/model_tests tests/cases/model $(MODEL_BUILD)/scratch model/tests/misses.txt
