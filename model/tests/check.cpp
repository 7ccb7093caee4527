// ------------------------------------------------------------------------
// check.cpp    test registry and assertions
// ------------------------------------------------------------------------
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <sstream>
#include <iostream>
#include <vector>

namespace ilcm::model::test {

namespace {

struct Case {
    const char* name;
    void (*body)();
};

std::vector<Case>& registry()
{
    static std::vector<Case> cases;
    return cases;
}

std::string& cases_path()
{
    static std::string path = "tests/cases/model";
    return path;
}

std::string& scratch_path()
{
    static std::string path = "build/model/scratch";
    return path;
}

std::string where(const char* file, int line)
{
    return std::string(file) + ":" + std::to_string(line) + ": ";
}

}  // namespace

// --- Registry ------------------------------------------------------------

bool register_case(const char* name, void (*body)())
{
    registry().push_back({name, body});
    return true;
}

const std::string& cases_dir() { return cases_path(); }
const std::string& scratch_dir() { return scratch_path(); }

void set_dirs(const std::string& cases, const std::string& scratch)
{
    cases_path() = cases;
    scratch_path() = scratch;
}

// misses.txt: a case name and its reason a line. A listed case that fails
// is printed as a miss and does not fail the run, and a listed case that
// passes is printed so that its line can go.
std::map<std::string, std::string> read_misses(const std::string& path)
{
    std::map<std::string, std::string> misses;
    std::ifstream in(path);
    if (!in)
        throw ModelError("cannot read the list of misses " + path);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string name, reason;
        fields >> name;
        std::getline(fields >> std::ws, reason);
        if (reason.empty())
            throw ModelError(path + ":" + std::to_string(number) + ": a miss needs a reason");
        bool known = false;
        for (const auto& c : registry())
            known = known || name == c.name;
        if (!known)
            throw ModelError(path + ":" + std::to_string(number) + ": no case named " + name);
        misses[name] = reason;
    }
    return misses;
}

int run_all(const std::string& misses_path)
{
    int passed = 0;
    int failed = 0;
    int missed = 0;
    const auto misses = read_misses(misses_path);
    for (const Case& c : registry()) {
        std::string message;
        try {
            c.body();
        } catch (const Failure& failure) {
            message = failure.message;
        } catch (const std::exception& error) {
            message = std::string("unexpected exception: ") + error.what();
        }

        const auto listed = misses.find(c.name);
        if (message.empty()) {
            ++passed;
            if (listed != misses.end())
                std::cout << "PASS " << c.name << " (listed as a miss, now passes)\n";
        } else if (listed != misses.end()) {
            ++missed;
            std::cout << "MISS " << c.name << ": " << message << "\n"
                      << "     listed: " << listed->second << "\n";
        } else {
            ++failed;
            std::cout << "FAIL " << c.name << ": " << message << "\n";
        }
    }
    std::cout << passed << " passed, " << missed << " listed misses, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

// --- Assertions ----------------------------------------------------------

void check(bool condition, const char* text, const char* file, int line)
{
    if (!condition)
        throw Failure{where(file, line) + text};
}

void check_near(double actual, double expected, double tolerance, const char* text,
                const char* file, int line)
{
    if (std::abs(actual - expected) <= tolerance)
        return;
    char detail[160];
    std::snprintf(detail, sizeof detail, " = %.9g, expected %.9g within %.3g", actual, expected,
                  tolerance);
    throw Failure{where(file, line) + text + detail};
}

void check_contains(const std::string& text, const std::string& fragment, const char* file,
                    int line)
{
    if (text.find(fragment) == std::string::npos)
        throw Failure{where(file, line) + "'" + text + "' does not mention '" + fragment + "'"};
}

}  // namespace ilcm::model::test
