// Errors raised by the geometry core: one type, a message that names the offending object.
#pragma once
#include <stdexcept>
#include <string>

namespace skedl {

struct GeometryError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace skedl
