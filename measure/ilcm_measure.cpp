// ------------------------------------------------------------------------
// ilcm_measure.cpp    figures from ngspice waveforms
// ------------------------------------------------------------------------
#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return ilcm::measure::run_cli(arguments, std::cout, std::cerr);
}
