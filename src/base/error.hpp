// =============================================================================
// error.hpp  Error types shared by every stage
// =============================================================================
#pragma once

#include <stdexcept>
#include <string>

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

}  // namespace isocsm
