#pragma once
#include <string>

namespace wudel {

// One CSV field (RFC 4180): quoted only when it holds a comma, quote or newline; newlines become
// spaces so that a row stays one line.
std::string csvField(const std::string& s);
// A number as the CSV files write it: 6 significant digits.
std::string csvNumber(double v);

}  // namespace wudel
