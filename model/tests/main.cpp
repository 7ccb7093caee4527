// ------------------------------------------------------------------------
// main.cpp    model unit tests
// ------------------------------------------------------------------------
#include "check.hpp"

#include <filesystem>
#include <iostream>

int main(int argc, char** argv)
{
    if (argc != 1 && argc != 3) {
        std::cerr << "usage: model_tests [CASES_DIR SCRATCH_DIR]\n";
        return 2;
    }
    if (argc == 3)
        ilcm::model::test::set_dirs(argv[1], argv[2]);

    std::filesystem::create_directories(ilcm::model::test::scratch_dir());
    return ilcm::model::test::run_all();
}
