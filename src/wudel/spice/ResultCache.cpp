#include "wudel/spice/ResultCache.h"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Hash.h"

namespace wudel {

namespace {
// Version 2 ends in the SHA-256 of everything before its end line: a value damaged on disk that still
// parses as a number (a flipped digit) is a miss, not a result.
const char* kMagic = "wudel-cache 2";
const char* kEnd = "end ";
}  // namespace

ResultCache::ResultCache(std::string dir) : dir_(std::move(dir)) {}

std::string ResultCache::pathFor(const std::string& key) const {
  return dir_ + "/" + key.substr(0, 2) + "/" + key + ".txt";
}

std::string ResultCache::serialise(const std::vector<PointResult>& points) {
  std::ostringstream s;
  s << kMagic << "\n" << "points " << points.size() << "\n";
  for (size_t i = 0; i < points.size(); ++i) {
    auto& p = points[i];
    s << (p.ok ? "ok " : "flagged ") << i << " " << p.attempt;
    if (p.ok) {
      for (auto& kv : p.values) {
        char buf[64];
        std::snprintf(buf, sizeof buf, "%.17g", kv.second);
        s << " " << kv.first << "=" << buf;
      }
    } else {
      std::string r = p.reason;
      for (auto& c : r)
        if (c == '\n') c = ' ';
      s << " " << r;
    }
    s << "\n";
  }
  std::string body = s.str();
  return body + kEnd + sha256Hex(body) + "\n";
}

std::optional<std::vector<PointResult>> ResultCache::deserialise(const std::string& text) {
  // An entry is whole only when it ends with the end line, its checksum of the body, and a newline.
  if (text.empty() || text.back() != '\n') return std::nullopt;
  const size_t endAt = text.rfind(kEnd);
  if (endAt == std::string::npos || (endAt && text[endAt - 1] != '\n')) return std::nullopt;
  const std::string body = text.substr(0, endAt);
  if (text.substr(endAt) != kEnd + sha256Hex(body) + "\n") return std::nullopt;
  std::istringstream in(body);
  std::string line;
  if (!std::getline(in, line) || line != kMagic) return std::nullopt;
  if (!std::getline(in, line) || line.rfind("points ", 0) != 0) return std::nullopt;
  long n = std::strtol(line.c_str() + 7, nullptr, 10);
  if (n < 0) return std::nullopt;
  std::vector<PointResult> out(static_cast<size_t>(n));
  for (long i = 0; i < n; ++i) {
    if (!std::getline(in, line)) return std::nullopt;
    std::istringstream ls(line);
    std::string status;
    long idx;
    int attempt;
    if (!(ls >> status >> idx >> attempt) || idx != i) return std::nullopt;
    auto& p = out[static_cast<size_t>(i)];
    p.attempt = attempt;
    if (status == "ok") {
      p.ok = true;
      for (std::string kv; ls >> kv;) {
        auto eq = kv.find('=');
        if (eq == std::string::npos) return std::nullopt;
        char* end = nullptr;
        double v = std::strtod(kv.c_str() + eq + 1, &end);
        if (*end) return std::nullopt;
        p.values[kv.substr(0, eq)] = v;
      }
    } else if (status == "flagged") {
      std::getline(ls, p.reason);
      if (!p.reason.empty() && p.reason[0] == ' ') p.reason.erase(0, 1);
    } else {
      return std::nullopt;
    }
  }
  if (std::getline(in, line)) return std::nullopt;  // lines beyond the points it declares
  return out;
}

std::optional<std::vector<PointResult>> ResultCache::get(const std::string& key) const {
  std::string path = pathFor(key);
  if (!std::filesystem::is_regular_file(path)) return std::nullopt;
  try {
    return deserialise(readFile(path));
  } catch (const Error&) {
    return std::nullopt;
  }
}

void ResultCache::put(const std::string& key, const std::vector<PointResult>& points) const {
  std::string path = pathFor(key);
  makeDirs(std::filesystem::path(path).parent_path().string());
  writeFileAtomic(path, serialise(points));
}

}  // namespace wudel
