#pragma once
#include <string>

#include "wudel/kit/Kit.h"

namespace wudel::test {

inline std::string casePath(const std::string& rel) { return std::string(WUDEL_SOURCE_DIR) + "/tests/cases/" + rel; }
inline Kit kit() { return Kit(defaultPdkRoot()); }

}  // namespace wudel::test
