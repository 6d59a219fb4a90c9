#pragma once
#include <string>

namespace wudel {

std::string sha256Hex(const std::string& data);
// Throws wudel::Error when the file cannot be read.
std::string sha256File(const std::string& path);

}  // namespace wudel
