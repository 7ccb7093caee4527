// ------------------------------------------------------------------------
// check.cpp    test registry and assertions
// ------------------------------------------------------------------------
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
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

int run_all()
{
    int passed = 0;
    int failed = 0;
    for (const Case& c : registry()) {
        std::string message;
        try {
            c.body();
        } catch (const Failure& failure) {
            message = failure.message;
        } catch (const std::exception& error) {
            message = std::string("unexpected exception: ") + error.what();
        }

        if (message.empty()) {
            ++passed;
        } else {
            ++failed;
            std::cout << "FAIL " << c.name << ": " << message << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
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
