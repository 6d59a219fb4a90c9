#pragma once
#include <unistd.h>

#include <filesystem>
#include <string>

#include "wudel/kit/Kit.h"

namespace wudel::test {

inline std::string casePath(const std::string& rel) { return std::string(WUDEL_SOURCE_DIR) + "/tests/cases/" + rel; }
inline Kit kit() { return Kit(defaultPdkRoot()); }
// An empty folder of this test process's own, /tmp/wudel-<name>-<pid>: emptied first, so that a
// rerun never reads what an earlier one left.
inline std::string freshDir(const std::string& name) {
  auto d = std::filesystem::temp_directory_path() / ("wudel-" + name + "-" + std::to_string(::getpid()));
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d.string();
}

}  // namespace wudel::test
