// ------------------------------------------------------------------------
// main.cpp    model unit tests
// ------------------------------------------------------------------------
#include "check.hpp"

#include <filesystem>
#include <iostream>

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: model_tests CASES_DIR SCRATCH_DIR MISSES\n";
        return 2;
    }
    ilcm::model::test::set_dirs(argv[1], argv[2]);

    try {
        std::filesystem::create_directories(ilcm::model::test::scratch_dir());
        return ilcm::model::test::run_all(argv[3]);
    } catch (const std::exception& error) {
        std::cerr << "model_tests: " << error.what() << "\n";
        return 2;
    }
}
