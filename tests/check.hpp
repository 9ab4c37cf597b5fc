// Pass and fail counting for the measurement tests
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace {

int g_pass = 0, g_fail = 0;

void report(bool ok, const char* file, int line, const std::string& what) {
    if (ok) {
        ++g_pass;
    } else {
        ++g_fail;
        std::printf("FAIL %s:%d: %s\n", file, line, what.c_str());
    }
}

}  // namespace

#define CHECK(cond) report((cond), __FILE__, __LINE__, #cond)
#define CHECK_NEAR(a, b, tol)                                                                         \
    do {                                                                                              \
        const double a_ = (a), b_ = (b);                                                              \
        char m_[256];                                                                                 \
        std::snprintf(m_, sizeof m_, "%s = %.9g, expected %.9g +- %.3g", #a, a_, b_, (double)(tol)); \
        report(std::fabs(a_ - b_) <= (tol), __FILE__, __LINE__, m_);                                  \
    } while (0)
// The expression must throw Type whose message contains `needle`.
#define CHECK_THROWS_AS(expr, Type, needle)                                                          \
    do {                                                                                             \
        std::string got_ = "no exception";                                                           \
        bool ok_ = false;                                                                            \
        try {                                                                                        \
            (void)(expr);                                                                            \
        } catch (const Type& e_) {                                                                   \
            got_ = e_.what();                                                                        \
            ok_ = got_.find(needle) != std::string::npos;                                            \
        } catch (const std::exception& e_) {                                                         \
            got_ = std::string("wrong exception type: ") + e_.what();                                \
        }                                                                                            \
        report(ok_, __FILE__, __LINE__, std::string(#expr) + " should throw with '" + (needle) +    \
                                            "', got: " + got_);                                      \
    } while (0)
#define CHECK_THROWS(expr, needle) CHECK_THROWS_AS(expr, meas::Error, needle)
