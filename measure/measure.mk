# ------------------------------------------------------------------------
# measure.mk    build rules for ilcm_measure and its tests
# ------------------------------------------------------------------------
# Included from the top-level Makefile, so paths start at the repository
# root.

MEASURE_BUILD    := build/measure
MEASURE_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP

MEASURE_LIBRARY  := waveform crossings frequency tie spur duty power phase am lock inject noise cli
MEASURE_TESTS    := check signals main test_waveform test_crossings test_tie test_phase \
                    test_am test_spur test_duty test_power test_lock test_inject test_noise \
                    test_cli

MEASURE_LIB_OBJ  := $(MEASURE_LIBRARY:%=$(MEASURE_BUILD)/%.o)
MEASURE_MAIN_OBJ := $(MEASURE_BUILD)/ilcm_measure.o
MEASURE_TEST_OBJ := $(MEASURE_TESTS:%=$(MEASURE_BUILD)/tests/%.o)

# --- Objects -------------------------------------------------------------

$(MEASURE_LIB_OBJ) $(MEASURE_MAIN_OBJ): $(MEASURE_BUILD)/%.o: measure/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_CXXFLAGS) -c $< -o $@

$(MEASURE_TEST_OBJ): $(MEASURE_BUILD)/tests/%.o: measure/tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_CXXFLAGS) -Imeasure -c $< -o $@

-include $(MEASURE_LIB_OBJ:.o=.d) $(MEASURE_MAIN_OBJ:.o=.d) $(MEASURE_TEST_OBJ:.o=.d)

# --- Programs ------------------------------------------------------------

$(MEASURE_BUILD)/ilcm_measure: $(MEASURE_MAIN_OBJ) $(MEASURE_LIB_OBJ)
	$(CXX) $^ -o $@

$(MEASURE_BUILD)/measure_tests: $(MEASURE_TEST_OBJ) $(MEASURE_LIB_OBJ)
	$(CXX) $^ -o $@

# --- Targets -------------------------------------------------------------

.PHONY: measure test-measure

measure: $(MEASURE_BUILD)/ilcm_measure $(MEASURE_BUILD)/measure_tests

test-measure: measure
	$(MEASURE_BUILD)/measure_tests tests/cases/measure $(MEASURE_BUILD)/scratch
