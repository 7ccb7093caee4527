# ------------------------------------------------------------------------
# model.mk    phase-domain model, Verilated logic and model tests
# ------------------------------------------------------------------------
# Included from the top-level Makefile, so paths start at the repository
# root.

MODEL_BUILD    := build/model
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP

MODEL_LIBRARY  := params tank injection divider reference noise simulator
MODEL_TESTS    := check main test_params test_physics test_noise

MODEL_LIB_OBJ  := $(MODEL_LIBRARY:%=$(MODEL_BUILD)/%.o)
MODEL_TEST_OBJ := $(MODEL_TESTS:%=$(MODEL_BUILD)/tests/%.o)

# --- Objects -------------------------------------------------------------

$(MODEL_LIB_OBJ): $(MODEL_BUILD)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_TEST_OBJ): $(MODEL_BUILD)/tests/%.o: model/tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

-include $(MODEL_LIB_OBJ:.o=.d) $(MODEL_TEST_OBJ:.o=.d)

# --- Library and programs ------------------------------------------------

$(MODEL_BUILD)/libilcm_model.a: $(MODEL_LIB_OBJ)
	rm -f $@
	ar rcs $@ $^

$(MODEL_BUILD)/model_tests: $(MODEL_TEST_OBJ) $(MODEL_BUILD)/libilcm_model.a
	$(CXX) $^ -o $@

# --- Targets -------------------------------------------------------------

.PHONY: model test-model

model: $(MODEL_BUILD)/libilcm_model.a $(MODEL_BUILD)/model_tests

test-model: model
	$(MODEL_BUILD)/model_tests tests/cases/model $(MODEL_BUILD)/scratch
