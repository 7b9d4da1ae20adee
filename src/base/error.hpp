// =============================================================================
// error.hpp  Error types shared by every stage
// =============================================================================
#pragma once

#include <exception>
#include <stdexcept>
#include <string>
#include <utility>

namespace isocsm {

// Any condition of architecture section 12 that stops a part
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Relaxation or group Newton past its limit
class NonConvergence : public Error {
public:
    using Error::Error;
};

// A measured miss: a bound passed by a figure. The quote gives the deciding
// figure in a fixed form (such as "error 7.31% (3.10 ps) of delay"), and a
// pending row of a cell left out by this miss must contain it verbatim.
class MeasuredMiss : public Error {
public:
    MeasuredMiss(const std::string& message, std::string quote) : Error(message), quote_(std::move(quote)) {}
    const std::string& quote() const { return quote_; }

private:
    std::string quote_;
};

// Rethrows the exception being handled with context before its message,
// keeping the quote of a measured miss. Call only inside a catch block.
[[noreturn]] inline void rethrow_in(const std::string& context)
{
    try {
        throw;
    } catch (const MeasuredMiss& miss) {
        throw MeasuredMiss(context + miss.what(), miss.quote());
    } catch (const std::exception& error) {
        throw Error(context + error.what());
    }
}

}  // namespace isocsm
