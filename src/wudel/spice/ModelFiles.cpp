#include "wudel/spice/ModelFiles.h"

#include <sys/stat.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Hash.h"
#include "wudel/util/Text.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

std::string unquote(std::string s) {
  if (s.size() >= 2 && (s.front() == '"' || s.front() == '\'')) s = s.substr(1, s.size() - 2);
  return s;
}

std::string resolve(const std::string& p, const std::string& dir) {
  fs::path path(p);
  if (path.is_relative()) path = fs::path(dir) / path;
  return path.lexically_normal().string();
}

struct Walker {
  std::set<std::string> seen;  // path + "#" + section
  std::vector<std::string> files;
  std::set<std::string> fileSet;

  void addFile(const std::string& f) {
    if (fileSet.insert(f).second) files.push_back(f);
  }

  // Scans text; when section is non-empty only the lines inside `.lib section` ... `.endl` count.
  void scan(const std::string& text, const std::string& dir, const std::string& section) {
    std::istringstream in(text);
    std::string line;
    bool inside = section.empty();
    while (std::getline(in, line)) {
      std::istringstream ls(line);
      std::vector<std::string> tok;
      for (std::string t; ls >> t;) tok.push_back(t);
      if (tok.empty()) continue;
      std::string head = lower(tok[0]);
      if (!section.empty()) {
        if (head == ".lib" && tok.size() == 2 && lower(tok[1]) == lower(section)) { inside = true; continue; }
        if (head == ".endl") { if (inside) return; continue; }
        if (!inside) continue;
      }
      if ((head == ".include" || head == ".inc") && tok.size() >= 2) {
        follow(resolve(unquote(tok[1]), dir), "");
      } else if (head == ".lib" && tok.size() >= 3) {
        follow(resolve(unquote(tok[1]), dir), tok[2]);
      }
    }
  }

  void follow(const std::string& path, const std::string& section) {
    if (!seen.insert(path + "#" + section).second) return;
    addFile(path);
    std::string text;
    try {
      text = readFile(path);
    } catch (const Error&) {
      throw Error("deck reads a model file that cannot be read: " + path);
    }
    scan(text, fs::path(path).parent_path().string(), section);
  }
};

}  // namespace

std::vector<std::string> modelFilesRead(const std::string& deckText, const std::string& deckDir) {
  Walker w;
  w.scan(deckText, deckDir, "");
  return w.files;
}

std::string modelFileHash(const std::string& f) {
  static std::mutex mu;
  static std::map<std::string, std::string> memo;  // key: path|size|mtime
  struct stat st {};
  if (::stat(f.c_str(), &st) != 0) throw Error("cannot stat model file " + f);
  std::string key = f + "|" + std::to_string(st.st_size) + "|" + std::to_string(st.st_mtim.tv_sec) + "." +
                    std::to_string(st.st_mtim.tv_nsec);
  {
    std::lock_guard<std::mutex> lock(mu);
    auto it = memo.find(key);
    if (it != memo.end()) return it->second;
  }
  std::string h = sha256File(f);
  std::lock_guard<std::mutex> lock(mu);
  memo[key] = h;
  return h;
}

std::string modelFilesHash(const std::vector<std::string>& files) {
  std::string all;
  for (auto& f : files) all += modelFileHash(f) + "\n";
  return sha256Hex(all);
}

}  // namespace wudel
