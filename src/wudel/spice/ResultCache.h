#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/spice/MeasureLog.h"

namespace wudel {

// Measured values (and flags) of a deck, keyed by the hash of the expanded deck text, the hashes
// of every model file it reads and the ngspice version. One small text file per deck, written
// through a temporary file and a rename, so that a killed run never leaves a half entry and two
// runs sharing the folder at once never see one.
class ResultCache {
public:
  explicit ResultCache(std::string dir);

  std::optional<std::vector<PointResult>> get(const std::string& key) const;
  void put(const std::string& key, const std::vector<PointResult>& points) const;
  std::string pathFor(const std::string& key) const;
  const std::string& dir() const { return dir_; }

  static std::string serialise(const std::vector<PointResult>& points);
  // Returns nothing for a malformed entry: a bad entry is a miss, never a value.
  static std::optional<std::vector<PointResult>> deserialise(const std::string& text);

private:
  std::string dir_;
};

}  // namespace wudel
