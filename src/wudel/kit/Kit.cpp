#include "wudel/kit/Kit.h"

#include <cstdlib>
#include <filesystem>
#include <algorithm>
#include <fstream>
#include <regex>

#include "wudel/util/Error.h"

namespace fs = std::filesystem;

namespace wudel {

Kit::Kit(std::string pdkRoot) : pdkRoot_(std::move(pdkRoot)) {}

std::string Kit::combinedLib() const { return pdkRoot_ + "/sky130A/libs.tech/combined/sky130.lib.spice"; }
std::string Kit::spinit() const { return pdkRoot_ + "/sky130A/libs.tech/combined/spinit"; }
Kit Kit::withCellNetlist(std::string path) const {
  Kit k = *this;
  k.cellNetlistOverride_ = std::move(path);
  return k;
}

std::string Kit::cellNetlist() const {
  if (!cellNetlistOverride_.empty()) return cellNetlistOverride_;
  return schematicCellNetlist();
}
std::string Kit::schematicCellNetlist() const {
  return pdkRoot_ + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
std::string Kit::cellCdl() const { return pdkRoot_ + "/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"; }
std::string Kit::libertyDir() const { return pdkRoot_ + "/sky130A/libs.ref/sky130_fd_sc_hd/lib"; }
std::string Kit::shippedLiberty(const std::string& cornerName) const {
  return libertyDir() + "/sky130_fd_sc_hd__" + cornerName + ".lib";
}
bool Kit::hasShippedLiberty(const std::string& cornerName) const {
  return fs::is_regular_file(shippedLiberty(cornerName));
}

std::vector<std::string> Kit::shippedCorners() const {
  static const std::regex re(R"(^sky130_fd_sc_hd__([a-z]+_n?[0-9]+C_[0-9]+v[0-9]+)\.lib$)");
  std::vector<std::string> out;
  if (!fs::is_directory(libertyDir())) return out;
  for (auto& e : fs::directory_iterator(libertyDir())) {
    std::smatch m;
    std::string f = e.path().filename().string();
    if (e.is_regular_file() && std::regex_match(f, m, re)) out.push_back(m[1]);
  }
  std::sort(out.begin(), out.end());
  return out;
}

std::vector<std::string> Kit::librarySections() const {
  std::ifstream in(combinedLib());
  if (!in) throw Error("kit: cannot read " + combinedLib());
  static const std::regex re(R"(^\s*\.lib\s+(\S+)\s*$)", std::regex::icase);
  std::vector<std::string> out;
  std::string line;
  std::smatch m;
  while (std::getline(in, line))
    if (std::regex_match(line, m, re)) out.push_back(m[1]);
  return out;
}

std::vector<std::string> Kit::processSections() const {
  std::vector<std::string> out;
  for (auto& s : librarySections())
    if (s != "mc" && s.find("_mm") == std::string::npos) out.push_back(s);
  return out;
}

void Kit::check() const {
  for (const auto& f : {combinedLib(), spinit(), cellNetlist()})
    if (!fs::is_regular_file(f)) throw Error("kit: missing file " + f + " (PDK_ROOT=" + pdkRoot_ + ")");
  if (!fs::is_regular_file(shippedLiberty("tt_025C_1v80")))
    throw Error("kit: missing file " + shippedLiberty("tt_025C_1v80") + " (PDK_ROOT=" + pdkRoot_ + ")");
}

std::string defaultPdkRoot() {
  const char* e = std::getenv("PDK_ROOT");
  return (e && *e) ? e : "/opt/pdk";
}

}  // namespace wudel
