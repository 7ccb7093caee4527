// ------------------------------------------------------------------------
// main.cpp    measurement unit tests
// ------------------------------------------------------------------------
#include "check.hpp"

#include <filesystem>
#include <iostream>

int main(int argc, char** argv)
{
    if (argc != 1 && argc != 3) {
        std::cerr << "usage: measure_tests [CASES_DIR SCRATCH_DIR]\n";
        return 2;
    }
    if (argc == 3)
        ilcm::measure::test::set_dirs(argv[1], argv[2]);

    std::filesystem::create_directories(ilcm::measure::test::scratch_dir());
    return ilcm::measure::test::run_all();
}
