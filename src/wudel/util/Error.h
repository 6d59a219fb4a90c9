#pragma once
#include <stdexcept>
#include <string>

namespace wudel {

// Every user-facing failure is one line: the CLI prints what() and exits non-zero.
class Error : public std::runtime_error {
public:
  explicit Error(const std::string& what) : std::runtime_error(what) {}
};

}  // namespace wudel
