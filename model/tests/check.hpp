// ------------------------------------------------------------------------
// check.hpp    test registry and assertions
// ------------------------------------------------------------------------
#pragma once

#include "error.hpp"

#include <string>

namespace ilcm::model::test {

struct Failure {
    std::string message;
};

bool register_case(const char* name, void (*body)());
int run_all(const std::string& misses_path);

// inputs kept in the repository, and a folder for files the tests write
const std::string& cases_dir();
const std::string& scratch_dir();
void set_dirs(const std::string& cases, const std::string& scratch);

void check(bool condition, const char* text, const char* file, int line);
void check_near(double actual, double expected, double tolerance, const char* text,
                const char* file, int line);
void check_contains(const std::string& text, const std::string& fragment, const char* file,
                    int line);

template <class Body>
void check_throws(Body body, const std::string& fragment, const char* file, int line)
{
    try {
        body();
    } catch (const ModelError& error) {
        check_contains(error.what(), fragment, file, line);
        return;
    }
    throw Failure{std::string(file) + ":" + std::to_string(line)
                  + ": expected a ModelError mentioning '" + fragment + "'"};
}

}  // namespace ilcm::model::test

#define TEST_CASE(name)                                                              \
    static void name();                                                              \
    [[maybe_unused]] static const bool name##_registered                             \
        = ::ilcm::model::test::register_case(#name, name);                         \
    static void name()

#define CHECK(condition) \
    ::ilcm::model::test::check((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) \
    ::ilcm::model::test::check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)
#define CHECK_CONTAINS(text, fragment) \
    ::ilcm::model::test::check_contains((text), (fragment), __FILE__, __LINE__)
#define CHECK_THROWS(statement, fragment) \
    ::ilcm::model::test::check_throws([&] { statement; }, (fragment), __FILE__, __LINE__)
