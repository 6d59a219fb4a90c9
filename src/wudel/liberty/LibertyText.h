#pragma once
#include <string>
#include <vector>

namespace wudel {

// Number and string spelling shared by the header and cell writers.
std::string libNumber(double v);                 // 10 significant digits, no trailing noise
std::string libFixed(double v);                  // "1.8000000000": the kit's spelling of scalars
std::string libList(const std::vector<double>& v);  // "0.01, 0.02" (without quotes)
// Comment text may not close the comment early.
std::string libCommentSafe(const std::string& s);

}  // namespace wudel
